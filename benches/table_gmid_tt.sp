gm/ID table, tt, 1.8 V, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.control
set corner=tt
set vdd=1.8
.endc
.include table_gmid.inc
.end
