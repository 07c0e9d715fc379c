Design notes
============

Design failures met while building the first whole circuit, each with its cause and fix. Figures
are schematic simulations at the corner named.

Latch too slow at ss_cold with standard-Vt devices
--------------------------------------------------
The first latch used nfet_01v8 and pfet_01v8 and gave tau = 55 ps at tt but 436 ps at ss_cold
(``latch_tau``). At release both gates sit at vdd/2 = 0.81 V, and at ss, -40 C the standard pfet
carries 0.2 uA/um there, so the pair regenerates in weak inversion. The pair now uses
nfet_01v8_lvt and pfet_01v8_lvt (see ``doc/table_gmid.png``), which gives 54 ps at tt and 71 ps at
ss_cold, and tau and the ring's stage delay now scale alike over the corners.

Slow detector output
--------------------
The skewed inverter first used a 2 um long pfet to put its threshold near 0.3 vdd. The edge that
matters is the output's rise, which that pfet drives, so stop came 1.2 ns after q crossed the
threshold and every t_d carried about 40 extra TDC units of dead time, which also lengthened the
whole-circuit run. A low-Vt nfet with a 0.5 um pfet keeps the threshold at 0.32 vdd (0.35 at
ss_cold) and brings stop within 0.37 ns of the crossing.

Equaliser and rail collapse weak at ss_cold
-------------------------------------------
Minimum standard-Vt transmission gates left q and qb 0.1 to 0.44 mV from vref after the 20 ns
reset at ss_cold, which showed as a DNL of 0.06 LSB in ``inject`` and would carry a resolved bit
into the next one. Both are now low-Vt gates. After a full swing, q - qb returns under 1 uV within
the reset phase at ss_cold.

Injection LSB high with the planned 0.1 V tap difference
---------------------------------------------------------
The held latch and detector load q with about 20 fF rather than 30 fF, so the coupling ratio was
near 0.6 and the LSB 0.48 mV at tt. C_s stays at 30 fF, which keeps the ratio less sensitive to
the cap corner, and the tap difference is 2/42 of vdd (86 mV at 1.8 V), giving 0.396 mV at tt.

Standard-Vt bottom-plate switches at mid-rail
---------------------------------------------
The array's switches pass tap_lo and tap_hi, both near vdd/2. Standard-Vt gates reach about
1 Mohm um there at ss, -40 C. They are now low-Vt transmission gates sized with their group.

Held latch leaks the injected step at ff, 105 C, 1.62 V
--------------------------------------------------------
With q and qb floating between inj and start, the low-Vt pair conducts in weak inversion and the
step at q - qb falls by about 15% in 9.5 ns at ff, 105 C, 1.62 V. The ``inject`` bench samples at
the moment start would rise, so its LSB is what the latch resolves. At that crossing it is 0.295 mV
(0.271 mV with cap low), under the 0.3 mV floor. This crossing is outside the locked corners and is
listed in ``signoff/pending`` until the corners are closed.

Code edges against inj
----------------------
Code changes that fell on inj's falling edge glitched the select lines of the array. The code now
changes at the reset edge, while eq holds the floating nodes.

TDC odd taps a bin late
-----------------------
The odd taps pass a second inverter to rest low, so they reached the sampling flops about one bin
after the even taps and the codes came in pairs. Two minimum gates of extra load on each even tap
balance them.

TDC half laps offset by the flop's input
----------------------------------------
The kit flop's D input takes a rising edge 1.3 to 1.5 bins before an equal falling one, because its
input inverter has a weak high-Vt pfet. The two half laps were offset, codes 36 and 54 went missing
at ss_cold and the lap boundary stepped back one unit at tt. Skewed tap buffers pull falling taps
earlier and rising ones later, and the NAND's ring input is sized like an inverter's. The tap
positions now agree within 0.6 bin at the four corners.

Counter A stepped late
----------------------
Counter A's clock passed an inverter and a weak NOR, and the flop needs a whole clock pulse before
stop cuts it, so it stepped about 4 bins after its tap edge and left about one bin before the decode
changes counters. The counter gates now take stop through two inverters after the sampling clock,
and counter B's NOR takes tap 0 directly. Both counters step within about 2 bins of their edges.

Counter clear at ss_cold
------------------------
Clearing one counter bit raises the next bit's clock during the clear, and the kit flop's master
is reset only while its clock is high, through two slow series devices. A 0.3 ns clear left garbage
counts at ss_cold. tick_ctrl holds clr for the whole 20 ns reset phase, and stop falls during it, so
counter B cannot count the ring's rest level.

Whole-circuit run far over its CPU budget
-----------------------------------------
The first 4-bit run of ``main`` took 12 min. ngspice caps the step at the print step, and a
20 ps print step forced 20 ps steps through every idle stretch. The run now uses a 2 ns print
step, the default relative tolerance (1e-3, against 1e-4 before), KLU and trapezoidal
integration, and places the per-bit noise steps on clock edges so that they add no breakpoints.
Each change and the time it gave is in the README's budget table. The run remains over the 10 min
budget, because each clock edge still costs about 25 steps and the TDC's kit flops are half of the
1100 transistors.

ngspice and d_cosim traps
-------------------------
- ``>`` in a ``.control`` expression is a redirection. Comparisons use ``gt`` and ``lt``.
- ngspice lowercases ``.model`` strings, so d_cosim cannot load a vvp file whose path has capitals.
  The benches copy the compiled logic into the run folder and name it relatively.
- Icarus through d_cosim passes one 32-bit word a port, so the logic's input vector limits N to 17.
