===================
Foslar design notes
===================

Each note records a failure met during design, with its cause and the fix.

1 Benches and tools
===================

1.1 Co-simulated controller runs once a process
-----------------------------------------------

The first trim deck ran the exhaustive S11 sweep and the co-simulated transient in one
ngspice process. The transient failed with "This VVP simulation has already run and can
not be reused", because d_cosim starts Icarus once and an earlier ``op`` or ``sp`` had
used it. The trim bench is now a command bench (``benches/trim.py``) that runs the S11
sweep and the co-simulated transient as two ngspice processes on the same netlist.

1.2 Comparison in the ngspice control language
----------------------------------------------

A ``let`` with ``>`` wrote a file named after the rest of the line, because ``>`` is an
output redirection in ngspice's control language. Comparisons in control blocks use
``gt`` and ``lt``.

1.3 Unknown outputs in Icarus
-----------------------------

``$isunknown`` on a concatenation reported known values as unknown in Icarus 13. The reset
test of the controller bench checks ``^{...} === 1'bx`` instead.

1.4 Port order of d_cosim
-------------------------

d_cosim maps the first node of an XSPICE vector to the most significant bit of the
Verilog port. The wrapper ``tb/trim_ctrl_cosim.sv`` lists its bits in that order.

1.5 Solver settings of the long transients
------------------------------------------

The whole-macro transient of the trim took about 2 ns of simulated time a CPU second with
the configuration's relative tolerance of 1e-4 and gear integration, so the 5.6 us sweep
took 44 minutes. The trim and tran decks set ``reltol=1e-3 method=trap`` for themselves,
which runs three to four times faster. It moved the tran bench's gain by 0.05 dB (15.71 dB
against 15.76 dB, typ, schematic). In the trim deck at -30 dBm it lifted every detector
reading by 4 to 6 mV, while the steps between codes near the peak moved by under 0.1 mV
(typ, schematic). The tester level is set from readings made with the same settings.

1.6 Resistor temperature in .noise
----------------------------------

An instance ``temp=16.85`` on the source resistor read as 317 K in ``.noise``, 27 K high.
``dtemp`` relative to the circuit temperature works, so the noise bench holds the source at
290 K with ``alter rsource dtemp = 16.85 - tcorner``, and its script fails the run if the
source does not read 290 K.

1.7 S-parameter output
----------------------

``wrs2p`` stopped with "No Rbase vector given". The sparam deck writes the S-vectors with
``wrdata`` and the script builds the networks with scikit-rf.

1.8 Vectors lost between analyses
---------------------------------

Each analysis opens a new plot, and values computed in an earlier plot were lost when plots
were destroyed. The benches keep the corner's temperature and supply in the ``const`` plot.

2 Amplifier
===========

2.1 Best code moved with wire loads
-----------------------------------

Adding the estimated wire loads moved the best code at typical from 8 to 6. Lg was
re-centred from 13.4 nH to 12.8 nH.

2.2 Gate-to-ground capacitance over its budget
----------------------------------------------

The gate carries about 145 fF to ground at code 8 against a budget of 60 fF, and 118 fF of
it comes from M1 at 100 um (its Cgd through the cascode and its gate-bulk charge). A wider
M2 saved 6 fF and half-size bank switches another 6 fF for 0.1 dB of noise figure, so
neither was kept. The budget needs a smaller M1, which changes the 1:25 replica ratio, so
it stays open. It flattens the detected peak (section 4.1).

2.3 Bit source without a node
-----------------------------

A bit source written ``Vb3 b3 {vdd}`` took ``{vdd}`` as a node and left b3 undriven, and the
linearity transient read 17.06 dB with S11 of -8.3 dB. The gain of the transient is now
compared with S21, which caught it.

2.4 Resistor body warnings
---------------------------

Every run warns that the voltage from the ends of the gate feed, the cascode-gate resistor and
the de-Q resistor to their body node exceeds the resistor model's vmax. The body node of rppd
is the substrate, so it stays on vss, and the warnings are left as they are.

3 Bias
======

3.1 Replica did not follow the supply
-------------------------------------

With a diode-connected replica, code 8 gave 4.40 mA at typical, 12 % low, because the
replica's M1 drain sat at 0.68 V against 0.49 V for M1. Trimmed at 1.20 V and 27 C, the
error was 9.0 % at 1.08 V and 7.2 % at 1.32 V (bias bench, typical process, schematic). The replica is now a stack whose cascode has
its gate at vdd, as M2 does, and the loop closes from the top of the stack.

3.2 Trim legs drifted with the supply
-------------------------------------

The legs' drains sat on the PMOS diode node, which follows vdd, so the trimmed current moved
by 2.4 % from 1.08 to 1.32 V (bias bench, typical process, schematic). A common leg cascode and a matching wide diode over the
reference units hold both drains near 0.3 V. A first cascode of 33 um at L = 0.13 um pushed
the reference units into triode, so the units are 0.5 um by 2 um and the cascodes 200 um by
0.5 um.

3.3 Turn-around out of headroom
-------------------------------

A PMOS turn-around of 5 um by 1 um, ten fingers, was near triode at 1.08 V, and the ratio
moved by 1.2 % (bias bench, schematic). It is 400 um by 2 um. A level shift between the top of the replica stack
and the gate of its M1 was tried to keep the cascode saturated at 1.32 V, and dropped,
because it made the low-supply drift worse.

4 Test mode
===========

4.1 Flat detected peak
----------------------

At typical, with f_trim at 2.07 GHz, the detected power of the second neighbours of the
peak is only 0.4 % below the peak (sparam bench data, schematic), against the 1.5 to 5 %
assumed when the detector was specified. The causes are the input Q near 2.4 and the
gate-to-ground capacitance of section 2.2. A trim tone at 2.45 GHz puts the peak at code 0,
as design review R1 predicted. The detector's step goal is judged at a power step of 1.5 %,
so the margin on the whole macro is smaller than the goal shows.

4.2 Detector rise about half the estimate
-----------------------------------------

The output conductance of the L = 0.5 um replica shunted the load, and drain-induced barrier
lowering put 26 % more current in the detecting device than in its bias diode. Cascodes on
both, biased by stacked diodes, hold all three at the same drain voltage.

4.3 Detector filter settled slowly
----------------------------------

A 1 pF second capacitor was charged through the 116 kohm load and settled in about 135 ns.
The output branch was scaled eight times so the load is 17.6 kohm, and the 20 ns pole is
sized as R1 (C1 + C2).

4.4 Comparator hysteresis
-------------------------

The gates of a NAND set-reset latch loaded the two latch outputs according to their state,
which gave several millivolts of hysteresis, and the comparator kept its last decision at
plus or minus 1 mV. Equal inverters now drive a NOR latch.

4.5 Comparator noise at its operating point
-------------------------------------------

``.noise`` at the latch's resolved operating point gave 13 V input-referred, and at the
balanced point found with ``.nodeset`` the pair was in triode. The estimate is made in the
integration phase, with the clock high and both outputs held near vdd.

4.6 Comparator noise at slow_hot
--------------------------------

Cross-coupled NMOS of 2 um pushed the pair into triode at slow_hot, where the noise read
1.01 mV. With 4 um cross-coupled devices and a 16 um pair it reads 0.43 mV (comparator
bench, slow_hot, schematic).

4.7 Detector peak above the level range
---------------------------------------

The peak reading was 1.057 V at fast_cold, over the 1.0 V top of the tester's level, and the
rise spread 1.6 to 1 over the corners (detector bench, schematic). An rsil load, whose temperature coefficient offsets
that of the square law, and a baseline share of 15 % instead of 30 % put the peak at 0.70 to
0.80 V at every corner.

4.8 Shared level source in the comparator bench
-----------------------------------------------

Several comparators on one level source added their kickback and showed a false offset. Each
instance in the bench has its own level source.

4.9 Detector saturated by the trim tone
---------------------------------------

With a trim tone of -30 dBm the detector read 1.05 to 1.065 V at every code, above the top of
the tester's level range and in the detector's compression, because the drain swings more at
f_trim than the 112 mV the detector was sized for (trim bench, typ, schematic). The tone is
-33 dBm, which puts the readings at 0.75 to 0.77 V.

4.10 Kickback offset at the comparator
--------------------------------------

With the level fed straight to the latch, a level between the third and fourth highest
readings kept a run wider than three codes, and a level 4 mV above the highest reading still
did. The latch kicked vdet through the detector's 7.1 kohm and 700 fF but the level through a
low impedance, so the kick was a differential offset of about 5 mV. The level now passes
through the same 7.1 kohm and 700 fF inside the macro, and the comparator's decisions follow
the readings to within 1 mV (trim bench, levels of 0.7705, 0.771 and 0.7715 V, typ,
schematic).

4.11 Kept code one step off
---------------------------

At a trim tone of 2.07 GHz the detected peak sits on code 7 while the best S11 is at code 8,
so the trim keeps code 7. At 2.06 GHz a run of three centred on code 8 would need the level
between codes 9 and 6, whose readings differ by only 0.04 mV (trim bench, typ, schematic).
f_trim stays at 2.07 GHz, where the third and fourth readings are 0.75 mV apart.

