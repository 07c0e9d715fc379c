gm/ID table, ss, 1.62 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62
.control
set corner=ss_cold
set vdd=1.62
.endc
.include table_gmid.inc
.end
