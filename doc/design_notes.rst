===================
Foslar design notes
===================

Each note records a failure met during design, with its cause and the fix, or a study that
settled a size. Every figure names its bench, corner and view.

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

1.9 Failed measurements reused in loops
---------------------------------------

The model bench's detector and comparator decks measure inside loops. A point with no signal
kept the previous point's value and the run still ended with status 0, a window past the end
of the run read 0 with no error, and the comparator's reset to 0 was itself a legal reading
(scratch copies of both decks, typ, schematic). Every measured value now starts at -1, and a
value left out of range prints an error and ends the run with status 1.

1.10 One fused code at every corner
-----------------------------------

The tran bench ran bank code 7 at every corner, although the production search on the model
keeps 7 at typ and slow_hot, 5 at slow_cold and 8 at fast_cold (model bench, 24 draws,
extracted core). The board file holds the kept code of each corner, the deck picks it from the
supply and the temperature, stops at a corner it does not know, and prints the code read back
from the bank pins. At fast_cold the tone gain reads 15.73 dB at code 8 against 15.96 dB at
code 7 (tran bench, extracted core).

1.11 Run time of the model bench
--------------------------------

The model bench ran the nine coil cases at every corner, and so did each of the two planted
detector faults, which only need the nominal trim. Of its 5.3 CPU minutes at typ, 1.9 went to
the detector law deck, and three quarters of that to the eight idle comparators that loaded
the detectors (typ, extracted core). The comparator's clock is low in that deck, so it loads
vdet with its input capacitance alone, 12 fF at 0.3 to 1.0 V (AC run, typ). A 12 fF
capacitor in its place read the same law within 2 uV in 32 s against 116 s (scratch runs of
the deck, typ). The model bench now runs the nominal coils in 1.4 CPU minutes, and the bench
model_coils the nine coil cases in 2.8 (typ, extracted core).


1.12 CI run time
----------------

``.ci/run`` took 53.3 minutes and 245.3 CPU minutes (244.1 user and 1.3 system, as ``time``
prints them) on a clean clone with 8 cores and no other runs on the machine, over the
30 minutes aimed at. Every configuration ended SIGNOFF PASS, ``signoff/foslar.toml`` with
30 of 30 rows, 17 of 17 goals and 6 of 6 planted faults. Its spec check took 39.1 minutes and
its planted faults 13.4 minutes. The run was not repeated on 2 cores, where its CPU time alone
gives about 123 minutes, over the 120-minute limit. The run before it, of the same circuits
with the planted fault detector_replica_open still listed in ``signoff/pending``, took
53.5 minutes and 233.1 CPU minutes with other runs on the machine, and ended SIGNOFF FAIL
for that listed row alone. The last run before the square-law detector, with the power-down
mode, took 42.0 minutes and 181.1 CPU minutes. About 18 CPU minutes of the difference come
from the trim bench's level searches (section 4.27), and the rest was not broken down.

The datasheet's and the README's figures were not redrawn from this run. Those of the detector,
the comparator, the decision offset and the tone margin agree with it. Most others, and those
that name the CI run of this section elsewhere in these notes, come from the run with the
power-down mode. Against the README's results table this run differs in most rows by small
amounts, with every row met in both. The larger differences, with the README's figure in
parentheses, are S21 at slow_hot 13.50 dB (13.52), the mismatch samples' worst error 1.34 % at
typ (1.29) and 1.60 % at slow_cold (1.72), the tone gain at the kept code 14.78 dB (14.81), the
supply current with pd high 0.065 uA at slow_hot (0.139), the wake time 430 ns at slow_cold
(420), the S11 at the kept code over the coil cases -14.98 dB at slow_hot (-14.25) and
reading_error 0.011 mV (0.009).

The table gives each bench of the spec check in this run. Minutes run from the first run of
the bench to the end of its last. CPU minutes are printed by the trim and model benches for
the runs they start, and for a deck bench they are the sum of its runs' times, each one
ngspice thread, which overstates them where the 8 cores were shared by more runs.

===========  ====  =======  ============
Bench        Runs  Minutes  CPU minutes
===========  ====  =======  ============
trim         1     38.1     104.8
tran         4     10.2     23.6
wake         4     8.1      23.3
model_coils  4     7.4      21.5
bias         64    9.0      14.4
detector     4     5.2      12.1
model        4     4.7      11.3
linearity    1     10.8     10.8
flow         1     6.3      not measured
pd           4     2.0      3.9
comparator   4     1.0      3.2
sparam       4     0.5      1.7
bias_loop    4     0.5      1.7
noise        4     0.4      1.3
power        1     0.3      0.3
logic        1     0.1      0.1
===========  ====  =======  ============

``make typical`` was last run on a clean clone before section 2.7 (32.7 minutes, kept code 7
against a best code of 8) and not since.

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

2.5 Match moved by extraction
-----------------------------

With the core drawn and extracted, the best code at typical moved from 8 to 5 (21 fF units,
Lg 12.8 nH), because the bank's switched nodes and the gate gained capacitance that the wire
estimates left out. Lg was re-centred to 11.8 nH. The table compares the final sizes and coils
on the schematic with estimated wire loads against the extracted core (sparam and noise
benches, with the detector and comparator on the schematic in both).

=========  ==========  ===============  ===============  ===============  ===========  ===========
Corner     View        Best code        S21 (dB)         S11 (dB)         K            NF (dB)
=========  ==========  ===============  ===============  ===============  ===========  ===========
typ        schematic   10               15.16            -17.29           3.07         2.34
typ        extracted   8                15.06            -16.83           2.83         2.32
slow_hot   schematic   8                14.38            -15.26           3.44         2.92
slow_hot   extracted   6                14.35            -15.33           3.18         2.85
slow_cold  schematic   8                15.40            -17.06           3.40         1.96
slow_cold  extracted   6                15.40            -16.71           3.11         1.92
fast_cold  schematic   12               15.38            -17.47           2.93         1.83
fast_cold  extracted   9                15.52            -18.74           2.70         1.79
=========  ==========  ===============  ===============  ===============  ===========  ===========

S11 is the worst in-band value over the best code and its two neighbours, and K the least
over all sixteen codes.

2.6 Pad and ESD capacitance at rf_in
------------------------------------

The macro has no ESD protection on rf_in, src and ld, so the SoC's pads must provide it. One
sparam run per corner was made with the kit's 2 kV diodes (diodevdd_2kv and diodevss_2kv) and
30 fF estimated for an 80 um pad at rf_in, because the kit's pad model is empty. The best code
moved from 8 to 1 at typical and from 6 and 9 to 1 at slow_hot and fast_cold, the trimmed S11
was -14.6, -13.1 and -14.7 dB, and the detected peak stayed within one code (extracted core).
The bank still covers such a pad, with one code to spare, so a part with one needs Lg
re-centred.

With the input network of section 2.7 the board file holds the pad's capacitance as c_pad (0 by
default), which the sparam and noise benches place at rf_in. With the gate coil left at 11.1 nH
the bank absorbs 50 fF (best and kept codes 4, 4, 4 and 5, trimmed S11 -13.1 dB or better), and
100 fF puts the best code at 1 or 2 with the trimmed S11 at -10.03 dB at slow_hot (sparam bench,
extracted core). With Lg re-centred to 9.8 nH for 50 fF and 8.8 nH for 100 fF the best codes
return to 7, 6, 6 and 8, but the trim at 2.11 GHz keeps codes 1 to 3 below them, because the
re-centred network has a lower input Q. A scratch sweep over the nine coil cases found no f_trim
that holds every case within one code with a re-centred coil, and two codes at 2.05 GHz (50 fF)
and 1.95 GHz (100 fF).

2.7 Input network for the trim
------------------------------

The trim keeps the centre of the three codes of largest gain at f_trim, which is the best match
only where the input network is selective. At a loaded input Q near 2 the gain's own slope with
C outweighs the mismatch term, so the detected peak was flat (0.29 % power drop to the second
neighbour at typ) and followed the best code at a fraction of its pace. Over the nine coil cases
the trim kept a code up to 7 steps off (section 7.9).

The levers were compared with a scratch sweep of the whole macro, outside the repository: the
extracted core, bank and mirror of the design at the time, with device sizes edited in their
netlists, the detector and comparator on the schematic, and the nine coil cases of section 7.9
at each corner. For each case the sweep takes the best code from the worst in-band S11 and the
kept code as the centre of the three codes of largest abs(S21) at f_trim, which is the
controller's rule without the detector's law or the comparator's noise. It therefore reads one or
two codes better than the model_coils bench on the design of the time. f_trim was stepped by
10 MHz from 1.80 to 2.44 GHz. Each variant had its gate coil set so that the best code at typ
with nominal coils is 8 or 9.

The first table gives, for each variant, the f_trim window in which every corner keeps every
coil case within one code, and the worst code error over the nine cases at typ, slow_hot,
slow_cold and fast_cold at the window's centre (or at the f_trim of least error where there is
no window).

=====  =============================================  ============  ===========  ==========
Row    Variant                                        Lg, Ls (nH)   Window       Error
=====  =============================================  ============  ===========  ==========
A      Design of the time: Cdc 1.35 pF, M1 100 um      11.8, 0.35    none         3 2 3 5
       (at its f_trim of 2.01 GHz)
B      Cdc 3 pF                                       10.1, 0.35    none         2 2 2 2
C      Cdc 5.4 pF                                     9.5, 0.35     none         1 1 1 2
D      No Cdc (DC block on the board)                 8.7, 0.35     none         1 2 1 2
E      M1 60 um, no Cdc                               10.5, 0.30    2.09-2.16    1 1 1 1
F      M1 60 um, Cdc 3 pF                             11.8, 0.30    2.10-2.12    1 1 1 1
G      M1 60 um, Cdc 5.4 pF                           11.5, 0.30    2.12-2.15    1 1 1 1
H      G with Lg 11.2 nH                              11.2, 0.30    2.10-2.11    1 1 1 1
I      M1 60 um, Cdc 9.6 pF                           11.2, 0.30    2.11-2.14    1 1 1 1
J      M1 and M2 60 um, no Cdc                        10.5, 0.30    2.11-2.16    1 1 1 1
K      M1 and M2 50 um, 18 fF units, no Cdc           12.5, 0.27    2.18-2.21    1 1 1 1
L      G with 18 fF units                             13.2, 0.30    2.17-2.21    1 1 1 1
M      G with 29 fF units                             10.0, 0.30    2.03-2.09    1 1 1 1
N      G with 24 fF less gate-to-ground capacitance   12.37, 0.30   2.13-2.19    1 1 1 1
O      G with 24 fF more gate-to-ground capacitance   10.78, 0.30   2.07-2.13    1 1 1 1
=====  =============================================  ============  ===========  ==========

The second table gives, at the same f_trim and in the same corner order, the worst in-band S11
at a kept code over the nine cases, the tracking (the move of the interpolated detected peak for
each code that the best code moves from Lg 0.95 to 1.05 at Q 10), the power drop from the
detected peak to its nearer second neighbour at nominal coils, and S21 at 2.45 GHz at the best
code with nominal coils. The noise figure and the trim bench's peak step (trim_peak_step) were
measured on the chosen design only (sections 2.8 and 4.17).

=====  ===========================  ===================  ===================  ===================
Row    S11 at kept code (dB)        Tracking             Drop (%)             S21 (dB)
=====  ===========================  ===================  ===================  ===================
A      -12.3 -14.4 -12.8 -11.7      0.42 0.58 0.42 0.22  0.29 0.38 0.55 0.43  15.1 14.1 15.5 15.5
B      -14.9 -12.6 -15.2 -15.1      0.41 0.40 0.80 0.30  0.70 0.84 0.46 0.46  15.3 14.4 15.4 15.7
C      -15.2 -15.7 -16.4 -16.0      0.42 0.66 0.95 0.34  0.88 0.41 0.47 0.53  15.4 14.4 15.5 15.8
D      -15.5 -15.3 -16.0 -16.5      0.41 1.21 0.89 0.35  1.00 0.57 0.11 0.68  15.5 14.6 15.7 16.2
E      -14.9 -14.1 -14.9 -17.4      0.53 1.24 0.71 0.60  2.46 1.10 2.28 1.80  15.1 13.4 14.7 15.8
F      -14.9 -14.8 -14.5 -15.6      0.58 0.62 0.66 0.63  1.32 1.67 1.33 0.51  14.9 13.2 14.5 15.6
G      -16.8 -16.2 -16.4 -17.1      0.68 0.70 0.84 0.45  1.50 2.20 1.50 1.16  14.9 13.3 14.6 15.9
I      -16.4 -15.1 -16.2 -16.6      0.65 0.66 0.80 0.43  1.77 2.54 1.83 1.25  15.0 13.3 14.6 16.0
J      -14.3 -13.7 -13.3 -16.3      0.58 1.23 0.65 0.61  2.21 1.43 1.22 1.51  14.8 11.9 13.2 15.7
K      -14.9 -11.6 -11.3 -15.3      0.72 0.70 0.61 0.71  1.51 2.91 3.41 0.99  14.9 9.8  11.2 16.2
L      -15.9 -16.9 -16.0 -16.0      0.96 0.68 1.20 0.95  1.58 1.29 1.50 1.57  15.9 14.0 15.5 16.5
M      -14.3 -14.0 -15.3 -14.1      0.44 1.01 0.57 0.47  2.25 2.10 2.26 1.28  14.2 12.5 13.9 15.0
N      -16.5 -16.9 -16.1 -16.0      0.70 0.71 1.70 0.67  1.39 2.31 1.35 1.87  15.4 13.4 14.7 16.0
O      -13.3 -13.2 -14.3 -13.6      0.60 0.66 0.77 0.64  1.94 1.74 1.89 1.26  14.8 13.2 14.5 15.5
=====  ===========================  ===================  ===================  ===================

The series Cdc of 1.35 pF was the largest single cause. At f_trim its reactance is larger than in
the band, so it shortens the gate coil that the trim tone sees, and it divides the bank's step by
(1 + Ctot/Cdc) squared. Raising it to 5.4 pF or removing it (rows B to D) brings the error to 1 or 2
codes, and no f_trim holds every corner. Shrinking M1 from 100 um to 60 um lowers the gate's
effective capacitance at code 8 from about 470 fF to about 390 fF (from the resonance with the gate
and source coils, without Cdc), so the gate coil grows, the input Q rises, and the 23 fF unit grows
from 4.9 % to 5.9 % of it. Every variant with the smaller M1 (rows E to O) opens a window of
10 to 70 MHz, with drops of 0.5 to 2.5 % where the design of the time had 0.3 %. Its price is
0.2 dB of S21 at typ and 0.9 dB at slow_hot, and 0.15 dB of noise figure at slow_hot
(section 2.8).

Removing Cdc (row E) gives the widest window, but it leaves rf_in at the gate's bias, and an
antenna or balun that is a DC short (an inverted-F antenna, for one) would then pull the gate to
ground. The macro keeps its own DC block, and 5.4 pF (row G) gives a wider window than 3 pF (row
F) for 2700 um2 more of MIM. The gate-to-ground capacitance moves the window by about 40 MHz for
24 fF either way (rows N and O) but does not close it, so the 84 fF extracted stays. Units of
18 fF (row L) or 29 fF (row M) give windows as wide as the 23 fF units, and the larger step costs
S21, so the bank is kept as drawn. M2 at 60 um as well (row J) costs 1.4 dB more S21 at
slow_hot, and M1 and M2 at 50 um (row K) miss S21 at slow_hot. Bank parasitics that grow with each
bit's weight, with bit 0 at the array's centre, were not tried, because the bank is not redrawn.
The tone level was not varied, because the sweep is small-signal.

The design takes row G with M2 widened to 150 um (section 2.8). Drawn and extracted, it was
centred again with the same sweep. The window in f_trim is narrower than on the edited
netlists, 20 to 30 MHz. The table gives the best code at typ with nominal coils and the window
for each gate and source coil tried (sweep, extracted core, bank and mirror of this design).

=============  ===========  ===========
Lg, Ls (nH)    Best code    Window
=============  ===========  ===========
10.3, 0.30     8            2.08
10.5, 0.30     8            2.07
10.7, 0.30     8            2.09-2.10
10.9, 0.30     7            2.09-2.10
11.1, 0.30     7            2.11-2.13
10.7, 0.27     8            2.10-2.11
10.7, 0.33     8            2.08-2.10
10.9, 0.33     7            2.08-2.09
11.1, 0.33     7            2.10-2.12
=============  ===========  ===========

Lg is 11.1 nH and Ls 0.33 nH, which give the best match (-17.3 dB at typ) and the most even
tracking (0.73 to 0.78), and f_trim is 2.11 GHz, the window's centre. The model_coils bench then
keeps every draw of every coil case within one code of the best at every corner, where the
design before kept up to 7 codes off (section 7.9).

2.8 Gain, noise and headroom of the smaller M1
----------------------------------------------

With M1 at 60 um and M2 still at 100 um, M1 kept only 9 mV above its saturation voltage at
slow_cold and the replica's M1 sat 9 mV inside triode, 26 mV in the worst of 30 samples (bias
bench, schematic), because M2's gate at vdd leaves M1's drain one M2 gate-source voltage under
the supply. M2 is now 150 um in fingers of 6 um, and the replica cascode XM2R one 6 um finger.
M1 then keeps 69 mV and the replica 50 mV at slow_cold, 61 mV and 39 mV in the worst of 30
samples, and the replica cascode 74 mV at fast_cold (bias bench, extracted mirror and core).

With the final sizes, coils and f_trim, the table compares the design before and after at each
corner (sparam and noise benches, extracted core, codes chosen at 1.20 V and 27 C).

===========  =============  =============  ===============  ===============  =============
Corner       S21 (dB)       NF (dB)        S11 trimmed      S11 untrimmed    Best code
===========  =============  =============  ===============  ===============  =============
typ          15.07 / 14.86  2.32 / 2.35    -16.81 / -15.42  -20.74 / -15.42  8 / 7
slow_hot     14.38 / 13.52  2.85 / 3.00    -15.37 / -14.48  -15.58 / -12.71  6 / 6
slow_cold    15.47 / 14.79  1.92 / 2.00    -16.80 / -15.60  -15.06 / -12.47  6 / 6
fast_cold    15.48 / 15.41  1.79 / 1.83    -18.68 / -15.55  -18.68 / -19.55  9 / 8
===========  =============  =============  ===============  ===============  =============

The first figure of each pair is the design before the change (sparam bench at its last commit,
NF from section 2.5) and the second the design after it. K is at least 2.61 and abs(delta) at most 0.9928 over all sixteen codes at every corner, the
supply power at typ is 6.75 mW, and IIP3 and the 1 dB compression point at typ are -2.9 and
-13.8 dBm. The detected peak now drops 1.27 to 1.85 % to its nearer second neighbour, and both
the peak and the controller's rule on S21 at f_trim fall on the best code at every corner.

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
moved by 1.2 % (bias bench, schematic). It became 400 um by 2 um in 20 fingers of 20 um.
Fingers that wide lie outside the kit's models, which the PCell limits to 10 um. In the
models a PMOS of 100 um by 1 um at 200 uA and -40 C (ss) needs 0.623 V of source-gate voltage
in ten fingers, 0.645 V in five and 0.828 V in two (scratch op runs), so the models were not
trusted past 10 um. XPD and XPO are now
100 um by 1 um in ten fingers of 10 um, and no device of the macro has a wider finger.

3.4 Headroom of M1 and the replica
----------------------------------

The bias bench prints Vds - Vdsat of M1, of the replica's M1 and of the replica cascode, from
sense copies of one finger at their terminal voltages, and the drain difference of M1 and
the replica. M1's drain is set by M2's gate at vdd, so M1 keeps only about 60 mV at slow_cold (section 2.8).
The reference and leg units are 2 um long and run in triode, about 0.24 V on the drain at
typical. Their ratio holds because XCR and XCL hold both sides at the same drain voltage, and
the units' mismatch is judged by the bias rows over 30 samples.

3.5 Replica cascode in triode
-----------------------------

With the replica's M1 gate on the drain of its cascode, the cascode's drain is M1's gate
voltage, so it sat at the edge of saturation by construction. Its margin was -1.66 mV at
typical and -151 mV at fast_cold (bias bench, extracted mirror). The stack's top must sit
about 0.4 V under vdd at every corner. Lower, the cascode leaves saturation at fast_cold.
Higher, XPO is left with under 0.3 V at slow_cold, and its ratio to XPD falls by 3 to 4 %.
Three level shifts between the stack's top and vbias were tried (bias bench, schematic):

- A resistor with a fixed current lifted the stack at every corner alike. At slow_cold XPO
  went into triode and the trimmed error reached 7 to 8 %, over the 5 % limit.
- A current that grows with the supply, from a resistor and two unit diodes, gave only
  76 mV of shift at fast_cold, where the cascode kept -83 mV, and could not go below zero,
  so XPO kept 0.28 V at slow_cold and the trimmed error was 4.73 %.
- The loop now holds the stack one PMOS source-gate voltage under vdd. XQ senses the stack
  and its current, mirrored by XQN into XSV, pulls vbias down through XRS, while XPN, a
  fortieth of XPD, lifts it. The shift runs from -0.13 V at slow_cold to +0.28 V at
  fast_cold, the cascode keeps 107 to 146 mV, and XPO 0.37 V or more. XSN and XPN2 return
  both currents to sum, so the replica carries the legs' current.

The loop adds a second path to vbias, through XQ and its mirror, so the impedance at vbias now
peaks by 1.1 to 4.8 dB above its low-frequency value, most at fast_cold (bias_loop bench,
vbias_peaking_db, CI run, extracted mirror and core). The old mirror showed none at typ and
fast_cold (scratch runs of the same bench, schematic mirror). XCB carries vbias with
the stack above the crossover, and the stage current's transfer from iref has no peaking and
no overshoot at any corner and settles in 33 to 50 ns (bias_loop bench, same run), so the
peaking is printed and judged by no row.

3.6 Legs off the reference's drain
----------------------------------

At code 8 the leg cascode carried 33 units of current in a device drawn for 40, so the leg
units' drains sat 15 mV under the reference's (0.235 V) and code 8 gave 3.3 % less than the
target at typical (bias bench, schematic). Both cascodes now run at the same current density
at code 8, and the reference holds 32 units against the legs' 33, which centres code 8 on
5 mA. Code 8 is the kept code at every corner.

3.7 Supply drift
----------------

The trimmed stage current moved by 2.0 % from 1.08 to 1.32 V (bias bench, typical,
schematic), 1.8 % of it from the leg cascode, whose drain follows the PMOS diode and vdd,
and whose source moved 8 mV with it at L = 0.5 um. At L = 1 um, with twice the width, the
current moves 0.71 % down and 0.68 % up from its value at 1.20 V. The bench prints the
larger of the two against the 5 mA target as supply_drift_pct.


3.8 Mirror with the smaller replica
-----------------------------------

With the replica's M1 at 2.4 um, vbias rose to 844 mV at slow_hot and the mirror's
error at code 8 rose from 4.87 to 5.18 % at slow_hot, over its 5 % limit (bias_mirror_check,
extracted mirror). The level shift must now hold vbias further above the stack, and In, a
fortieth of XPD's current, ran short. A longer XRS helped little (5.12 % at 24 um, 5.08 % at
30 um), and a larger In more (4.82 % with XPN and XPN2 of 4 um, 4.77 % at 5 um, 4.70 % at 6 um,
schematic). XPN and XPN2 are now 5 um, a twentieth of XPD, and with XM2R at 6 um the error is
4.74 % at slow_hot and at most 3.55 % elsewhere (bias_mirror_check, extracted mirror). The mirror
draws 15 uA more, and the supply drift of the trimmed current rose from 0.87 to 0.95 % at
slow_hot, under its 1 % goal (bias bench, extracted mirror and core).

3.9 How the level shift settles
-------------------------------

vbias sits RS times (Iq - In) under the stack. XQ senses XPO's drain, and its current Iq falls
steeply as the stack rises, so the loop settles with the stack one XQ source-gate voltage
under vdd, about 0.4 V. That leaves XM2R 0.1 V or more above saturation, and XPO, one PMOS
threshold under vdd on its drain, saturated at every corner. The shift runs from about
-0.1 V at slow_cold to +0.3 V at fast_cold. XQ is wide, so it runs near threshold at 3 to
11 uA, and 1 um long like XPO, so its threshold follows XPO's. XSN draws Iq from sum, so XPO
supplies the Iq that leaves the stack through XRS and the replica keeps the legs' current.
XPN2 feeds sum the same In that XPN gives vbias, so XPO carries In less and the stack gets it
back through XRS. The reference and leg units run in triode with 0.2 to 0.3 V on their drains,
so every leg's switch and cascode copy the reference's, at 2 um and 1 um a unit, and the legs'
switches are in fingers of up to 10 um so that every leg drops the same few millivolts. The
cascodes are 1 um long, so sum's swing with vdd moves the legs by a few millivolts only.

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


4.12 Trim margin trade study
----------------------------

The detected peak at f_trim was too flat for the trim to keep its code on more than
sub-millivolt differences (design review R11). Three choices were run on the schematic, each
centred on code 8 at typical, with the codes chosen at 1.20 V and 27 C at each corner's
process (sparam and noise benches). The table gives, at typical and at the worst corner,
the noise figure, the worst in-band S11 of the best code and its neighbours, the power drop
from the detected peak to its nearer second neighbour at f_trim (2.07 GHz for the first two
choices), the peak's distance from the best code, and that distance with Lg 5 % low and
5 % high at typ, slow_hot and fast_cold.

======================================  ===========  ==============  ============  =========  =================
Choice                                  NF (dB)      S11 (dB)        Drop (%)      Offset     Offset, Lg -5/+5 %
======================================  ===========  ==============  ============  =========  =================
Present: 14 fF units, 80 fF fixed       2.23 / 2.67  -18.1 / -16.6    0.10 / 0.26  1 / 1      1 1 2 / 2 1 1
Larger step: 21 fF units, 23 fF fixed   2.39 / 2.88  -16.5 / -14.2    0.41 / 0.38  1 / 1      0 1 0 / 1 1 1
Double step: 28 fF units, no fixed      2.46 / 3.09  -16.6 / -14.3    1.48 / 0.36  1 / 2      not run
Higher Q: Lg 15 nH, Ls 0.25 nH, no      2.49 / 2.95  -16.5 / -15.6    0.84 / 0.62  0 / 1      1 0 0 / 1 1 0
fixed, f_trim 2.18 GHz
======================================  ===========  ==============  ============  =========  =================

The first figure of each pair is typical and the second the worse of the other corners
(slow_hot for NF, the worse slow corner for S11, and the least drop and the largest offset of
slow_hot and fast_cold). The double step puts the peak two codes off at fast_cold at nominal Lg. The
higher input Q gives the largest drops, but it needs a new Lg, Ls and f_trim, and at
fast_cold its offset reaches 2 within 20 MHz of its f_trim. The larger step keeps the coils
and the tone and holds the offset within one code over 2.05 to 2.09 GHz at every corner, so
it was kept, at the price of about 2 dB of neighbour S11 and 0.2 dB of noise figure.

A larger latch input pair was tried for the comparator. Its noise estimate at slow_hot rose
from 0.43 mV (16 um) to 0.52 mV (32 um) and 0.89 mV (64 um), because the wider pair leaves
less headroom to the cross-coupled devices (comparator bench, typ, slow_hot and fast_cold,
schematic). The pair stays at 16 um.

Once the core was drawn, the DRC of the bank's TopMetal1 plates at 3.75 um sides failed
TM1.b, so the units are 3.9 um (about 23 fF) and the fixed capacitor is 3.0 um. Extraction
added capacitance to the bank's switched nodes and to the gate, and moved the best code at
typical from 8 to 5, so Lg was re-centred from 12.8 nH to 11.8 nH. The detected peak then
moved against the best code, and f_trim was chosen again from the extracted core (sparam
bench, codes chosen at 1.20 V and 27 C). The table gives the distance of the detected peak
from the best code and the drop in percent at each trial frequency.

=========  =============  =============  =============
f_trim     typ            slow_hot       fast_cold
=========  =============  =============  =============
1.97 GHz   0 / 0.70       +2 / 0.23      0 / 0.35
1.98 GHz   0 / 0.61       +1 / 0.53      0 / 0.39
1.99 GHz   0 / 0.51       +1 / 0.41      0 / 0.32
2.00 GHz   0 / 0.41       0 / 0.22       0 / 0.24
2.01 GHz   0 / 0.30       0 / 0.38       -1 / 0.43
2.02 GHz   0 / 0.18       0 / 0.56       -1 / 0.51
2.03 GHz   -1 / 0.46      0 / 0.63       -1 / 0.43
2.04 GHz   -1 / 0.35      0 / 0.49       -1 / 0.35
2.05 GHz   -1 / 0.23      -1 / 0.47      -2 / 0.27
=========  =============  =============  =============

f_trim is 2.01 GHz, in the middle of the 1.98 to 2.04 GHz window where every corner keeps
the peak within one code, with a least drop of 0.30 %. The drop moves irregularly with
frequency because the continuous peak falls at a different place between two codes at each
frequency. On the extracted core with Lg 5 % high the offsets at 2.01 GHz are +1, 0 and 0
(typ, slow_hot, fast_cold), but with Lg 5 % low they are -1, 0 and -2, so a gate coil 5 % low
at the fast corner keeps a code two steps off. The bank step does not hold the full coil
tolerance.

The goal on peak_drop is 0.3 %, which is 1.2 mV of a 0.4 V detector rise, near three times
the comparator's noise estimate at slow_hot. It is below the 5 mV step that design review R3
asked for, which no choice reached.

Section 2.7 replaces this choice: with a smaller M1 and a larger Cdc the drop is 1.27 to 1.85 %
and f_trim is 2.11 GHz.

4.13 Trim deck time step
------------------------

The trim deck ran its 2.07 GHz tone with a largest step of 30 ps and the trapezoidal rule,
which moves a tone up by about (2 pi f h)^2 / 12, and its readings matched abs(S21) squared at
2.097 GHz, which decided the kept code (design review R11). Runs of the whole trim at 10 ps
with a relative tolerance of 1e-3, and at 5 ps with 1e-4, were stopped by the bench's time-out
of 90 minutes before they finished (extracted core, typ, on a loaded machine). The deck stays
at 30 ps, so its readings belong to about 2.04 GHz for the 2.01 GHz tone, and the tester level
is set from those readings. The tran deck, whose 500 ns are shorter, runs at 10 ps: its gain
read 15.96, 16.01 and 16.02 dB at 20, 10 and 5 ps (typ, schematic).

A third run, at 20 ps with the final detector and the tester level of 0.7075 V, finished in
about 70 minutes on a loaded machine (trim bench, typ, extracted core, outside CI). Every
reading fell by 4.5 to 5.5 mV against the 30 ps run, and the three highest codes stayed 6 to
8 with code 5 fourth, so their centre is still code 7. The fixed level then lay above every
reading, the sweep ended empty and code_error was 16. The kept code's shape held at the finer
step, but the level that the bench fixed did not carry over. Section 4.15 settles the step.

4.14 Tester level after the detector's load change
--------------------------------------------------

When the detector's load was raised by 2 % (section 6.1), the tester level was first scaled
by the same factor to 0.7109 V. The trim bench then read every code below it, so the sweep
ended empty and code_error was 16 (trim bench, typ, extracted core, 30 ps step). The readings
had risen by only 1.5 %, not by the 2 % of the load. The level was then set between the third
and fourth readings of that run, and section 4.15 replaces it.

4.15 Converged trim deck
------------------------

Held-code runs of the whole macro (code 7 and 8, typ, extracted core, read 400 ns after
test_en with the clock running) showed that the reading did not converge at a relative
tolerance of 1e-3, and that the 30 ps trapezoidal step read the 2.01 GHz tone about 12 mV
high, because the rule shows a tone f as tan(pi f h) / (pi h). The deck now runs the
trapezoidal rule at reltol 1e-4 with both tones pre-warped to atan(pi f h) / (pi h).

Three failures were met on the way (held-code runs of the trim deck, typ, extracted core):

- With the controller's bridges in the deck, the truncation-error control cut the 20 ps step
  to 6.5 ps twice in every period of the tone, so only 27 % of the run was at the step that the
  pre-warp assumes, and code 8 read 1.4 mV low against a 10 ps run. trtol had no effect.
  chgtol of 1e-8 keeps the step uniform at reltol 1e-4 and 1e-5. Every run prints
  full_step_share, and the bench fails below 0.98.
- With a uniform 20 ps step, code 8 still moved 0.059 mV at half the step, over the 0.05 mV
  that counts as converged. At 15 ps it moves 0.019 mV (7.5 ps rerun), so the deck runs at
  15 ps. Reltol 1e-5 moves it by less than the 1 uV printed.
- KLU read the same within 1 uV and ran 10 % faster, so the deck uses it. It is not used in any
  deck with ``.noise``.

The trim bench runs the co-simulated sweep, and beside it held-code references of the six
codes that an AC run at f_trim with test mode on predicts highest, the half-step and fine
tolerance reruns of the highest, and any of the sweep's four highest codes that the
prediction missed. The references hold their code through bank_code with the controller
co-simulated, and are read 248 ns after the same clock edge as the sweep's reads. In the run
below the prediction matched the references' order, and the references added no wall time.

The table gives the readings of the six highest codes in the sweep and in the references
(trim bench, typ, extracted core, 15 ps).

=====  =============  =============
Code   Sweep (V)      Reference (V)
=====  =============  =============
5      0.694623       0.694625
6      0.696241       0.696240
7      0.697107       0.697100
8      0.697386       0.697365
9      0.695570       0.695563
10     0.692195       0.692197
=====  =============  =============

reading_error_mv is 0.021 (code 8), against the row's 0.2 mV. The tester level is 0.69591 V,
halfway between codes 6 and 9 of scratch held-code runs at the same settings. With it the
sweep kept code 7 against a best code of 8, so code_error is 1, and the kept gain was
15.32 dB. Only codes 7 and 8 beat the level, although code 6 reads 0.33 mV above it, because
the comparator decides 0.3 to 0.6 mV above the reading: vdet carries about 16 mV of the
latch's kickback at each clock edge and still falls about 0.11 mV/ns at the read point (code
7 held, level stepped 0.3 mV apart). The second neighbours of the peak read 1.145 mV below it,
so trim_peak_step stays open. The whole bench took 51.5 minutes, the sweep alone 51.4, against
about 45 minutes for the 30 ps deck. In the CI run on a clean clone (8 cores) the same bench
took 52.7 minutes and gave the same figures, the spec check of ``signoff/foslar.toml`` 54
minutes, its planted faults another 12 minutes (each model bench now runs nine coil cases),
and the whole of ``.ci/run`` 67 minutes, over the hour aimed at.

4.16 Tester level after the mirror's repair
-------------------------------------------

With the repaired mirror, code 8 gives 0.35 % more stage current at typical (bias bench,
extracted mirror and core), and every reading of the trim bench rose by 1.3 to 1.4 mV. At the
old level of 0.69591 V codes 5 to 9 all read above it, the sweep ended wide and code_error
was 16 (trim bench, typ, extracted core, 15 ps). The level is now 0.69727 V, halfway between
the held-code references of codes 6 and 9 of that run (0.697637 and 0.696898 V). The bench's
fixed level stands in for the tester's search of section 6.2 of the datasheet, which finds
its own level on every part, so the change is one of the bench and not of the procedure. In
the CI run on a clean clone the sweep kept code 7 against a best code of 8, with codes 7 and 8
above the level, the kept gain was 15.33 dB, and the references agreed with the sweep within
0.020 mV (trim bench, typ, extracted core, 15 ps).


4.17 Tester level with the new input network
--------------------------------------------

With the input network of section 2.7 the held-code references of the trim bench read 0.729195 V
at code 7, 0.727528 V at code 6, 0.727339 V at code 8 and 0.723125 V at code 5, and the AC
prediction puts code 9 below code 5 (trim bench, typ, extracted core, 15 ps). The level was set
to 0.72523 V between codes 8 and 5. In the next run the sweep kept code 7 against a best code of
7, and the second neighbours of the peak read 6.03 mV below it, over the 5 mV goal, but every
sweep reading lay 1.65 to 1.73 mV above its reference, so reading_error read 1.73 mV against
0.2 mV. The references were read 0.4 us after test_en and the sweep's highest codes 2.4 to
3.3 us after it. Rb and the 5.4 pF Cdc make the gate's bias settle about three times slower
than with 1.35 pF (design review R34), and a reference of code 7 read 1.2 us after test_en gave
0.730908 V against the sweep's 0.730899 V (scratch run of the reference deck). The references
are now read 1.2 us after test_en, and the level is 0.72694 V, halfway between the sweep's
readings of codes 8 (0.729003 V) and 5 (0.724872 V), 4.1 mV apart where they were 0.74 mV apart.

4.18 Flags on the raw test_en
-----------------------------

The bank multiplexer and the flags were gated by test_en itself, while the sweep, the drain
counter and done were cleared only by the synchronised copy two edges later. A one-clock drop
of test_en across either of the last two edges before done still raised done for a clock and
loaded kept from the aborted sweep (14 instead of 7). A drop after done brought done back for
up to 1.5 clocks, and a drop mid-sweep put the sweep code back on the bank for a clock. test_en
low, like pd high, now clears the test-mode synchroniser at once, only its rise passes the two
flops, and the bank and the flags follow the synchronised copy alone (logic bench, 12 failures
before the repair and none after). A drop that lands on the very edge that raises done can
still load kept while done never shows, so the procedure reads kept only with done high.

4.19 Detector not square law
----------------------------

Md sat 47 mV over threshold at typ while the trim tone put about 95 mV on its gate, so the
rise followed an exponent of 2.2 at 50 mV on ld and 1.3 at 150 mV (scratch amplitude sweep,
typ, schematic), and the model's fit of v0 + k2 a^2 + k4 a^4 hid it. Md is now 9 by 0.5 um
near 0.1 V over threshold, with about 70 % of the tone on its gate. Its bias is a diode
through its cascode, with vc from a long weak diode, so the stack fits at 1.08 V (the stacked
diodes left Md 18 mV over threshold at slow_cold). The exponent over 49.5 to 170 mV on ld is
1.85 to 1.95 at the four corners (detector bench, schematic). The detector's load on ld is
12.0 uS with 27.5 fF when on and 13.5 uS with 17.5 fF when off, against 28.0 uS with 18.7 fF
and 17.1 uS with 13.4 fF before, and S21 moved by at most 0.02 dB (sparam bench, slow_hot and
fast_cold, extracted core).

4.20 Replica cascode out of saturation
--------------------------------------

With the replica sinking its current from raw, its cascode needed raw above about 0.4 V,
which left no room for the reading with the tone 3 dB high at fast_cold. The replica now
reaches the mirror input through a PMOS copy of 15/16 of Md's no-tone current, at a node that
sits at a fixed voltage.

4.21 Baseline mismatch of the first square-law cut
--------------------------------------------------

The first square-law cut (Md of 4 um, half the tone on the gate, a mirror of 15) had a sigma
of 245 mV on its no-tone reading over 30 mismatch samples at typ, and 3 of the 30 read under
50 mV, against 39 mV for the old detector (scratch operating points, schematic). A gate share
of 0.7, 4.5 um2 of Md, a replica of twice Md and a mirror of 11 to 3 give 66 mV at typ and
55 mV at slow_cold. No sign-off row covers this spread, because the tester's level follows
each part's own readings.

4.22 Ripple from Md's fundamental
---------------------------------

The ripple was 0.085 mV at fast_cold, because Md's fundamental reached raw through Mp2's
gate-drain capacitance. 200 fF at the mirror input took it only to 0.073 mV, and 500 fF on
Md's drain gives 0.014 mV (detector bench, schematic).

4.23 Model law and its range
----------------------------

The model clipped the detector's amplitude at the largest amplitude of its block run, 149 mV
at fast_cold. With the tone 3 dB above its level every code there passed that edge, every code
read the same, and the search kept codes 0 to 14. The model now reads the measured table from
0 to 199 mV as a square law between neighbouring points and stops with an error above it. A
first version that refused a law whose readings do not rise turned the planted silent
detector into a bench error instead of a caught fault, so the table is kept as measured. The
model bench prints tone_margin, the search's code error with the tone 3 dB below and above
its level.

4.24 Coarse step of the search
------------------------------

With the square-law detector, 2 of the 9 coil cases at slow_cold and at fast_cold kept a code
two steps off (model_coils bench, extracted core). The search stopped on the first coarse
10 mV step that was not wide, and there the level had landed between the top readings, so the
run was one or two codes long instead of three. Which readings land there is luck, and the old
detector had the same exposure. The search now steps back to the fine steps after any coarse
sweep that is not wide, and every case of typ, slow_cold and fast_cold then kept a code within
one step (scratch reruns of the saved cases on the model). The production procedure
(datasheet, section 6.2) says the same.

4.25 Reading at 6 dB over the tone level
----------------------------------------

With the tone 6 dB above its level at fast_cold the output clips at 1.25 V, although Md stays
square to 240 mV on ld. The 5 mV step for a power 1.5 % lower needs at least 333 mV of rise,
and a square law quadruples it at 6 dB, about 1.9 V against a 1.32 V supply, so that case
stays open. At 3 dB over the level the fast_cold reading is 1.05 V. The step also falls under
its 5 mV goal at the crossings with best-case passives (4.23 mV at ss and 85 C, detector bench
at the crossings, schematic), because the rise follows R1 and its rsil corner comes straight
through. A 20 % larger mirror would push slow_cold's reading 3 dB over the level into clipping.

4.26 Kickback left at the strobe
--------------------------------

Held-code runs with a level search found each of the four highest codes flipping 2.92 to
2.95 mV above the mean of vdet before its read, and 0.48 to 0.50 mV below its reading (trim
bench deck, typ, extracted core, 15 ps). The pair drew its channel charge from each input at
the rising clock edge and returned it through precharge as the tail crept up. The detector's
20 ns section still held 4.3 mV of it at the next strobe and the level's 5 ns section 0.4 mV
(comparator bench, typ, schematic). Copies of the input pair, with source and drain shorted
and driven against the pair by an inverter of their own, now hold each input's gate charge
the same in both clock phases, and the tail is precharged to vdd. They leave 0.010 to 0.022 mV
at the next strobe at the four corners (comparator bench, kick_offset_mv, schematic). Copies
of 12 um with the tail left floating had left 0.06 to 0.24 mV, because the tail's slow return
cannot be cancelled at a clock edge. A copy of the detector's R1 and C1 in the level's path
was not taken, because raw also carries the detector mirror's output conductance and drain
capacitance, which a copy cannot follow, and it would have left about 4 mV in every reading.
The repair did not move the mean of vdet (code 7, 0.727475 V before and 0.727479 V after), and
every reading fell 3.3 to 3.4 mV, the kickback's former share at the read.

4.27 Edge spike against unequal input capacitance
-------------------------------------------------

With the kickback cancelled, the flips still lay 0.063 mV below the mean at a 0.537 V level
(trim bench, typ, extracted core). The copies and the pair switch a few tens of ps apart, and
vdet carried 10 fF more wire than level_f. A scratch deck of the latch and its two filters
gave 0.055 mV with the 10 fF and -0.001 mV without it. XClev is now 21.75 um, about 710 fF, and
the flips of the four highest codes lie 0.007 to 0.008 mV below their means, and move 0.010 mV
at half the step and not at all at a relative tolerance of 1e-5 (scratch run of the trim
bench, typ, extracted core). The bench finds each flip by a ten-step bisection of the level
over 2 mV either side of the read, one strobe a step, in the held-code reference runs, which
then run 1.94 us instead of 1.5 us, about 2.7 CPU minutes more each.

4.28 Decision time and the latch's starting state
-------------------------------------------------

With the tail precharged, the latch's starting state at slow_cold left cmp high from the first
strobe, so the comparator bench never found cmp's second rise. Each output edge is now searched
from its own clock edge.

5 Layout
========

5.1 Dummies that LVS did not drop
---------------------------------

The end dummies of M1 and M2 first had their gates on vss, and LVS counted five transistors
against two. A dummy is dropped only when its drain, gate and source are one net, so each
dummy's gate is tied to its own drain and source net. Ring dummies of the bank with a floating
top plate were counted as extra capacitors in the same way, so every ring plate has both
plates on one net.

5.2 Substrate-tie ring gaps
---------------------------

The ring around M1 and M2 was first four ptap1 bars with 0.3 um gaps at the corners, which left
0.24 um gaps in pSD against the 0.31 um of pSD.b. The bars now abut into one ring.

5.3 Narrow TopMetal1 slivers
----------------------------

A TopMetal1 link that overlapped the edge of a capacitor plate by 0.65 um left a 0.45 um sliver
against the 1.64 um of TM1.a, and the bank's joining straps beside 3.75 um plates and a 2.4 um
fixed plate left notches under the 1.64 um of TM1.b. The link's edge now lines up with the
plate's edge, the bank's units are 3.9 um and the fixed capacitor 3.0 um.

5.4 Via pads under the metal area rule
--------------------------------------

Via pads of 0.3 um square in bias_mirror were under the 0.144 um2 least area of Metal2 to
Metal4 (M2.d to M4.d), and the gate bar of the one-finger switch XSB0 under that of Metal1.
Pads are 0.4 um on Metal2 to Metal5 and 0.32 um on Metal1, and gate bars at least 0.5 um long.
On the 0.3 um drain buses the pads made notches under 0.21 um (M3.b), so vias sit on the buses
without pads and the bus pitch is 0.65 um.

5.5 Well ties of the turn-around pair
-------------------------------------

One ntap1 above the PMOS pair left the middle of each 20 um row more than 20 um from a well
tie (LU.a). Ntap1 strips 1 um wide sit below, between and above the two rows. The strip
between them was 0.20 um from a dummy gate strap, under the 0.22 um beside a wide Metal1 line
(M1.e), and was moved down by 0.1 um.

5.6 Bank wiring
---------------

A resistor foot's Metal2 pad landed on the drain bar of XS2 and shorted n2 to src, which LVS
found. The rhigh resistors at 1.2 um pitch left 0.3 um between their EXTBlock and SalBlock
shapes (EXTB.b, Sal.b), so the pitch is 1.4 um. The first routing ran five Metal4 tracks under
every row of units at 0.4 um spacing and coupled the switched nodes by 15 to 25 fF. One track
for each group of plates on a node brought the coupling to 0.8 to 5.2 fF. With the ring of
dummy plates on vss the edge gate plates had 7.9 fF to vss, so the ring sits on src, where its
fringe adds to the bank, and the gate has 3.9 fF to vss (cap_bank extraction).

5.7 Gate capacitance of the core
--------------------------------

Moving the gate bus to 0.11 um from Activ cut the gate's capacitance to vss by 0.6 fF but
added 0.8 fF to src and drain1, part of it Miller capacitance, so the bus stays 0.5 um away.
Placing Cdc beside the tie ring and Rb under the gate strap cut the gate's capacitance to vss
from 9.24 to 8.66 fF (lna_core extraction, Cdc of 1.35 pF, section 5.10 for the present core). The side-by-side Metal1 stripes of the 4 um fingers
couple drain1 to src and to ld by about 13.7 fF each, which costs about 0.3 dB of S21 (core
bench, typ, extracted against schematic).

5.8 Mirror drawn finger by finger
---------------------------------

An extracted layout is simulated finger by finger, and the mirror's 2 um switch fingers,
4 um cascode fingers and 20 um PMOS fingers made 306 of the 422 MOS instances in the trim
deck. A held-code run of that deck took 4.5 minutes with the extracted mirror and 2.4 minutes
with its schematic (code 7, typ, extracted core). The mirror is now drawn with fingers of 8 to
10 um, and its 72 units stay single devices with their own mismatch. The extracted blocks hold
these MOS instances (signoff's extraction, counted in the netlists of the tran bench, typ):

============  =============  ============================================================
Block         MOS instances  Of which
============  =============  ============================================================
bias_mirror   158            72 units, 13 unit dummies, 18 switch fingers, 16 cascode
                             fingers, 22 PMOS pair fingers with 2 dummies, 4 replica
                             with 2 dummies, 13 level-shift devices and dummies
lna_core      54             25 fingers each of M1 and M2, 4 dummies
cap_bank      15             bank switch fingers, 4 um each
============  =============  ============================================================

The tran bench at typ took 3.5 CPU minutes against 5.3 with the old mirror, and read the same
tone gain within 0.02 dB (15.35 dB).

5.9 Mirror wiring
-----------------

Two faults were met while drawing the mirror (signoff/bias_mirror.toml):

- LVS merged legs into iref. The Metal1 tab that joins the gate bars of XCR and XCL reached
  the top of XCL's first source strip. XCL's bar now runs at its own height, 0.22 um above the
  strips, and the tab lies over XCR's last finger only.
- DRC M1.b. The 0.32 um Metal1 pad of the via on q_d came 0.17 um from XSV's source strip. The
  via lands on the bare 0.26 um gate line, which keeps 0.2 um.

The common-centroid unit array has five rows of 17 slots and centres bit 0. The main leg's 25
units are then a second odd leg, so three of them (both ends of row 1 and the centre of row 4)
balance each other, with dummies at their mirror positions, and every leg's centroid falls on
the array's centre. One row of 22 PMOS fingers cannot put two ten-finger devices on one
centroid with paired drains, so XPD has one finger beside each end dummy and four drain pairs,
and XPO five drain pairs.

The replica current error on the mirror alone is 4.87 % at slow_hot against the 5 % limit,
and 1.54 % at typ (bias_mirror_check, extracted). At 1.08 V the PMOS diode holds sum 0.26 V
under iref, so XCL has 0.17 V across it against 0.41 V for XCR and its source sits 11 mV under
XCR's (bias bench, slow_hot, schematic). Units of 1 um by 2 um lowered iref and cut the error
to 3.98 %, but they run deeper in triode, and the supply drift rose over its 1 % goal at every
corner (1.04 to 1.11 %, bias bench, schematic), so the units stay 0.5 um by 2 um.


5.10 Core and replica redrawn for the smaller M1
------------------------------------------------

M1 is now its own row of 27 fingers of 2.4 um, placed so that its drains still meet the drain1
bar, and M2 a row of 27 fingers of 6 um, with everything above it moved up by 2 um. The 60 um
Cdc sits beside the ring as before. Its top plate's edge raised the gate's capacitance to vss from
8.66 to 12.58 fF, because the edge is twice as long (a layout without Cdc reads 4.83 fF). Cdc
moved down by 2 to 7.5 um gave 12.6 to 13.1 fF, and 2 um further left with a longer strap
12.8 fF. An rf_in margin around the plate cut 0.46 fF from the gate but added 1.7 fF from rf_in
to vss, so it was left out. The Metal5 bottom plate puts 33 fF from rf_in to vss (10 fF before).
The wider M2 row couples drain1 to ld by 20.1 fF (13.6 fF before). The core is 106.4 um by
107.2 um (11406 um2, 5960 um2 before), and its bench gives S21 of 13.28 dB at slow_hot (lna_core
configuration, extracted).

In the mirror, XM1R and XM2R are two single-finger devices of 2.4 um and 6 um with drain_r
between them, each with a dummy of its own width beside it, and XPN and XPN2 grew to 5 um in
place, with their shared gate bar moved above them. The mirror's outline and area are unchanged.
Both blocks pass DRC and LVS in their configurations (signoff/lna_core.toml and
signoff/bias_mirror.toml).

5.11 Mirror's power-down switches
---------------------------------

The power-down switches grew the mirror from 4471 to 4522 um2, by 0.9 um at its right edge,
with the unit arrays, the replica, the turn-around pair and XQ drawn as before. XPDI sits in the
gap beside the reference's switch, XPDQ in the level-shift row between XQ and XQN, and XPDV,
XPDS and the pd_b inverter in a column at the right edge, with the two PMOS in the lengthened
n-well. The first drawing had XPDQ as a third PMOS in that column (section 9.3), where the three
PMOS stood under 0.3 um apart so that their pSD merged. The mirror's error at code 8 is 4.74 %
at slow_hot, as before (bias_mirror_check, extracted mirror).

6 Corner crossings
==================

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges (``make crossings``, extracted core, detector and comparator on the schematic). The
table gives the main figures. Codes are chosen at 1.20 V and 27 C at each crossing's process.

==============  ====  ========  ========  =====  =====  ==========  ========  ========  ========
Crossing        Best  S21 (dB)  S11 (dB)  K      NF     Bias error  Rise      Step      Noise
                code                             (dB)   (%)         (mV)      (mV)      (uV)
==============  ====  ========  ========  =====  =====  ==========  ========  ========  ========
ss, -40 C, bcs  10    14.36     -17.80    3.20   1.96   1.56        383       5.92      290
ss, 85 C, bcs   10    13.31     -18.12    3.34   2.92   0.07        330       5.05      429
ff, 85 C, bcs   9     14.11     -17.05    2.88   2.77   0.25        381       5.03      520
ff, 85 C, wcs   6     14.89     -17.08    2.74   2.76   0.25        472       5.45      520
ff, -40 C, wcs  6     16.29     -18.44    2.62   1.78   2.15        654       7.63      210
tt, wcs         6     15.55     -16.88    2.79   2.29   0.59        542       6.85      289
tt, bcs         10    14.53     -17.68    2.90   2.34   0.59        421       5.99      289
==============  ====  ========  ========  =====  =====  ==========  ========  ========  ========

The slow and fast crossings are at 1.08 V except ff at -40 C, which is at 1.32 V. Every row that
transistors must meet holds at every crossing. The detected peak stays within one code of the
best code, the replica loop shows no overshoot and starts within 0.0001 %. The replica
cascode is 53 mV inside triode at ff, 1.08 V, 85 C, as section 3.4 explains. The detector
columns are from a second run after the change of section 6.1, and the other columns from
the first.

The table above is for the design before section 2.7 and was not rerun with ``make crossings``.
For the present input network the review of design review R33 to R36 ran the sparam and noise
benches at the seven crossings and at 1.08 and 1.32 V with -40 and 85 C at typ, slow_hot and
fast_cold, the bias bench at the crossings, and model_coils at four crossings (outside CI,
extracted core). S21 is 13.02 dB or more, the noise figure 3.01 dB or less, and the detected
peak and the controller's rule on S21 stay on the best code or one step from it everywhere. Three
cases miss a row or a goal and stand in ``signoff/pending``: the trim over the coil cases at ss,
85 C with best-case passives (two codes), the replica cascode's margin at ff, 85 C, 1.32 V
(44.7 mV against the 50 mV goal) and the supply drift at ss, 85 C with best-case passives
(1.055 % against the 1 % goal).

6.1 Detector step at two crossings
----------------------------------

In the first run the detector's step for a power 1.5 % below its peak was 4.99 mV at ss,
85 C with bcs passives and 5.00 mV at ff, 85 C with bcs passives, just under the 5 mV goal of
design review R3. Three changes were run at the ss crossing (detector bench, schematic):
a load 1 % larger gave 5.02 mV, a load 2 % larger 5.05 mV, and a coupling capacitor of
10.5 um instead of 10 um 5.08 mV. The load is now 18 kohm (2 % larger), which scales every
reading by the same factor and leaves the filter and the load on ld as they were. The step
is 5.05 and 5.03 mV at the two crossings, and the highest peak reading, 0.969 V at ff,
-40 C with wcs passives, stays under the 1.0 V top of the tester's level. The tester level
of the trim bench was moved with the readings (section 4.14).

7 Real-number model
===================

The model (``model/foslar_model.sv``) solves the input loop, the stage and the drain tank
at one frequency with complex arithmetic, from lumped elements that the model bench takes
from runs of the blocks alone at the same corner: lna_core with its bias mirror (an
admittance matrix at 2.45 GHz on all five pins), cap_bank at each code with its bits through
the macro's kit buffers, a swept-amplitude transient and an AC load run of the detector at
f_trim, and the comparator's ``.noise`` and a slow ramp for its offset. The tester's search
then runs on the model with trim_ctrl in Icarus, 24 times with seeded comparator noise.

7.1 Icarus crash on a class-typed local
---------------------------------------

The first model compiled but ended every run with a segmentation fault before its first
print. Icarus 13 crashes when a function that returns ``real`` declares a class-typed local
with an initialiser, and a ternary between two class handles stops its code generator with
no message. Locals are declared first and assigned after, and the ternary is an if-else.

7.2 Match one code off without the gate-to-drain coupling
---------------------------------------------------------

The first model put the best S11 at code 9 against code 8 on transistors, with S11 up to
6 dB off at neighbouring codes (model bench, typ, extracted core). The core's admittance
matrix holds 5.7 fF from the gate to ld, which the stage's gain of about ten multiplies. The
model now solves the gate, source and drain together, with that coupling as a Miller term,
and the best code agrees.

7.3 Detected peak two codes low
-------------------------------

With the Miller term in, the model's S21 at f_trim peaked at code 6 while the transistors'
peaked at code 8, and the trim kept codes 5 and 6 (code error 3, model bench, typ). S21 at
2.45 GHz was still within 0.4 dB, so the error lay in what the model left out of the bank.
Its bits were held by ideal sources in the block run, while in the macro kit buffers drive
the switch gates and leave them a few kilohms to ground at 2 GHz. Driving the bits through
the same buffers and wire loads changed the switches' series resistance, but the peak stayed
at code 6. The bank's real admittance to ground, up to 56 uS on the gate and 0.5 mS on the
source, had been dropped. With it kept, the peak moved to code 8 and the code error to 1.

7.4 Agreement at every corner
-----------------------------

The table gives the model bench at each corner in the CI run of the final design (extracted
core, detector and comparator on the schematic), with the number of draws that kept each
code. s21_error_db is the largest difference of S21 at 2.45 GHz over the sixteen
codes, and code_error the worst of the 24 draws.

===========  ==========  =============  ================  ==============  ==========
Corner       gm (mS)     S21 error      Best code (S11)   Kept codes      Code error
===========  ==========  =============  ================  ==============  ==========
typ          28.3        0.055 dB       7                 7 (24)          0
slow_hot     23.4        0.047 dB       6                 6 (24)          0
slow_cold    27.8        0.036 dB       6                 6 (24)          0
fast_cold    32.0        0.077 dB       8                 8 (24)          0
===========  ==========  =============  ================  ==============  ==========

Every draw kept the best code at every corner, where the design before section 2.7 kept a code
one step off at every corner. The comparator's noise
estimate is 0.22 to 0.39 mV and its offset reads -0.07 mV at every corner, which is the
ramp's 0.2 mV resolution rather than a measured offset.

7.5 Faults seen through the model
---------------------------------

With the detector's coupling capacitor on vss (the planted silent detector), every code
reads the 0.289 V baseline, and the search keeps codes from 0 to 15, worst code error 8
(model bench, typ). With the replica cascode's drain on a wrong net, the baseline rises to
1.07 V and the law compresses to a fifth of its slope, and the worst draw keeps a code three
steps off. Both fail trim_model.

With the input network of section 2.7 the silent detector still fails trim_model (8 codes at
slow_hot), but with the replica's drain open the draws keep codes within one step of the best
at every corner (code error 1 at typ, slow_hot and fast_cold, 0 at slow_cold, model bench),
because the compressed law still orders the more distinct readings. trim_model no longer
catches that fault, which stands in ``signoff/pending`` as a listed miss. The detector bench
shows it, with a rise of 39 mV at slow_hot against 300 mV and a step under 5 mV at every
corner. Those rows are stretch rows with goals, and a fault that named detector_rise found
nothing judged (CI run on a clean clone), so the fault stays listed.

7.6 Coil tolerance
------------------

``make coil-tolerance`` runs the model bench with Lg and Ls 5 % off nominal, both ways, at
each corner (extracted core, detector and comparator on the schematic). The table is for the
input network before section 2.7. With the present one, every draw of the sixteen runs (Lg and
Ls each 5 % low or high, at the four corners) keeps a code within one step of the best, with a
worst code error of 1 and best codes of 8 and 6 at typ, 7 and 5 at slow_hot and slow_cold, and 9
and 7 at fast_cold for Lg 5 % low and high (``make coil-tolerance`` after the CI run, extracted
core). The table gives the
transistors' best code, the codes that the 24 draws kept (with their count) and the worst
code error.

==========  ======  ==============  ==============  ==============  ==============
Lg, Ls      Figure  typ             slow_hot        slow_cold       fast_cold
==========  ======  ==============  ==============  ==============  ==============
-5 %, -5 %  best    9               8               8               11
            kept    8 (24)          7 (23), 8 (1)   7 (24)          9 (21), 8 (3)
            error   1               1               1               3
-5 %, +5 %  best    9               8               8               11
            kept    8 (24)          7 (24)          6 (11), 7 (7),  8 (24)
                                                    5 (6)
            error   1               1               3               3
+5 %, -5 %  best    6               5               5               7
            kept    7 (24)          6 (23), 5 (1)   5 (24)          8 (24)
            error   1               1               0               1
+5 %, +5 %  best    6               5               5               7
            kept    7 (12), 6 (10)  6 (14), 5 (10)  5 (24)          7 (20), 8 (4)
                    5 (2)
            error   1               1               0               1
==========  ======  ==============  ==============  ==============  ==============

With Lg 5 % high the trim keeps a code within one step of the best at every corner. With Lg
5 % low the best code moves up by one or two codes while the detected peak moves less, so at
fast_cold every draw keeps a code two or three steps off, and with Ls 5 % high as well 17 of
the 24 draws at slow_cold do. The bank step was chosen for the trim at nominal coils (section
4.12), where the same search keeps every draw within one code at every corner. A gate coil
that can be 5 % low needs either a finer tolerance or a f_trim that follows the coil, which a
single tone for every part cannot give.

7.7 Equal runs from a level above the second reading
----------------------------------------------------

After the detector's load was raised by 2 % (section 6.1), one draw of 24 kept code 6
against a best code of 8 (model bench, typ, extracted core). The tester's search then raised
the level in 50 mV steps from 0 V and halved the step after each empty sweep, so it could
stop at any level between the fourth and the highest reading. It stopped at 0.69375 V, above
every code but 8, where code 6 beat the level on noise while code 7 did not, and of the two
runs of one code the controller keeps the first. The search now follows the production
procedure of the datasheet: 10 mV steps from 0.2 V up to the first empty sweep, then steps
of 0.25 mV from the last wide level, halved after each later empty sweep. It stops just above
the fourth reading, where the three highest codes beat, and every draw kept a code within
one step of the best at every corner.

7.8 Codes at tighter solver settings
------------------------------------

The best and kept codes are decided by readings a fraction of a millivolt apart, so the
model bench was run at typ with a relative tolerance of 1e-5 and a quarter of the detector's
and the comparator's largest step (``make model-tight``, extracted core). The detector's
square-law gain moved by 0.06 %. The best code stayed 8, the draws kept code 7 (22) and 8
(2), against 7 (23) and 8 (1) at the normal settings, the code error stayed 1 and the S21
error 0.037 dB.

With the nine coil cases in the bench, a second tight run at typ gave the same worst figures
as the normal settings, trim_coils 4 and s11_kept_coils -10.49 dB, and the same best code in
every case. Only the case of nominal Lg and Q 8 moved, from a worst code error of 3 to 4
(``make model-tight``, extracted core).

With the input network of section 2.7, the tight run at typ gave the same best code and the
same code error in each of the nine coil cases as the normal settings, every draw of the
nominal case kept code 7 against a best code of 7, and the worst figures stayed trim_coils 1
and s11_kept_coils -14.25 dB (``make model-tight``, extracted core).

7.9 Trim over the coil cases
----------------------------

The coils are parts with a tolerance, so the model_coils bench judges the trim over nine cases: the
gate coil at 0.95, 1.00 and 1.05 of nominal, each with all three coils at Q 8, 10 and 12. The
blocks are run once at each corner, and the whole macro's S11 sweep and the model's search of
24 seeded draws are run for each case. The row trim_coils takes the worst distance from a
kept code to the transistors' best code, and s11_kept_coils the transistors' worst in-band S11
at a kept code, both over every case and draw. The table gives the best code, the codes that
the draws kept and the worst code error of each case (model_coils bench, extracted core,
detector and comparator on the schematic, CI run on a clean clone). The first pair of tables
is for the input network of section 2.7, and the pair after them for the design before it.

===========  ==============  ==============  ==============  ==============
Lg, Q        typ             slow_hot        slow_cold       fast_cold
===========  ==============  ==============  ==============  ==============
0.95, 8      8 / 7 / 1       7 / 6-7 / 1     7 / 6 / 1       9 / 8 / 1
0.95, 10     8 / 8 / 0       7 / 7 / 0       7 / 6-7 / 1     9 / 8 / 1
0.95, 12     8 / 8 / 0       7 / 7 / 0       7 / 7 / 0       9 / 9 / 0
1.00, 8      7 / 6 / 1       6 / 6 / 0       6 / 5 / 1       8 / 7 / 1
1.00, 10     7 / 7 / 0       6 / 6 / 0       6 / 6 / 0       8 / 8 / 0
1.00, 12     7 / 7-8 / 1     6 / 7 / 1       6 / 6 / 0       8 / 8 / 0
1.05, 8      6 / 5-6 / 1     5 / 5 / 0       5 / 5 / 0       7 / 6 / 1
1.05, 10     6 / 6 / 0       5 / 5-6 / 1     5 / 5 / 0       7 / 7 / 0
1.05, 12     6 / 6 / 0       5 / 5-6 / 1     5 / 5-6 / 1     6 / 7 / 1
===========  ==============  ==============  ==============  ==============

The worst code error is 1 at every corner, and S11 at a kept code is -14.25 dB or better, so
trim_coils, s11_kept_coils and its -12 dB goal are met. The next table gives the worst in-band
S11 in dB at the worst kept code, at the best code and at code 8, for the same runs.

===========  =====================  =====================  =====================  =====================
Lg, Q        typ                    slow_hot               slow_cold              fast_cold
===========  =====================  =====================  =====================  =====================
0.95, 8      -16.4 / -23.1 / -23.1  -15.2 / -19.7 / -17.9  -16.2 / -21.4 / -17.5  -18.2 / -23.7 / -18.2
0.95, 10     -19.6 / -19.6 / -19.6  -18.0 / -18.0 / -15.9  -15.5 / -19.4 / -15.7  -17.2 / -20.1 / -17.2
0.95, 12     -17.3 / -17.3 / -17.3  -16.5 / -16.5 / -14.5  -17.7 / -17.7 / -14.4  -17.8 / -17.8 / -16.2
1.00, 8      -17.4 / -23.6 / -16.9  -21.1 / -21.1 / -13.8  -16.0 / -23.1 / -13.4  -18.4 / -22.1 / -22.1
1.00, 10     -21.3 / -21.3 / -15.4  -19.4 / -19.4 / -12.7  -21.2 / -21.2 / -12.5  -19.5 / -19.5 / -19.5
1.00, 12     -14.3 / -19.1 / -14.3  -16.0 / -17.7 / -11.9  -19.2 / -19.2 / -11.7  -17.6 / -17.6 / -17.6
1.05, 8      -17.4 / -23.9 / -13.0  -20.5 / -20.5 / -11.0  -22.4 / -22.4 / -10.8  -19.9 / -22.2 / -15.9
1.05, 10     -21.6 / -21.6 / -12.2  -17.4 / -19.6 / -10.3  -21.7 / -21.7 / -10.1  -20.6 / -20.6 / -14.8
1.05, 12     -19.3 / -19.3 / -11.5  -16.0 / -18.2 / -9.7   -15.6 / -20.0 / -9.5   -18.7 / -18.9 / -13.9
===========  =====================  =====================  =====================  =====================

The tracking, the move of the detected peak for each code that the best code moves between Lg
0.95 and 1.05 at Q 10, reads 0.94, 0.95, 0.67 and 0.39 at typ, slow_hot, slow_cold and
fast_cold. The figures below are those of the design before section 2.7.

===========  ==============  ==============  ==============  ==============
Lg, Q        typ             slow_hot        slow_cold       fast_cold
===========  ==============  ==============  ==============  ==============
0.95, 8      9 / 5-8 / 4     8 / 4-6 / 4     8 / 5 / 3       12 / 5-8 / 7
0.95, 10     9 / 8 / 1       8 / 7 / 1       8 / 5-7 / 3     11 / 8-9 / 3
0.95, 12     9 / 9 / 0       8 / 8 / 0       8 / 7-8 / 1     11 / 9 / 2
1.00, 8      8 / 5 / 3       7 / 5 / 2       6 / 5 / 1       9 / 5-6 / 4
1.00, 10     8 / 7-8 / 1     7 / 6-7 / 1     6 / 5-6 / 1     9 / 8 / 1
1.00, 12     8 / 8 / 0       7 / 7-8 / 1     6 / 7 / 1       9 / 9 / 0
1.05, 8      6 / 5 / 1       5 / 4-5 / 1     5 / 4 / 1       8 / 5 / 3
1.05, 10     6 / 6-7 / 1     5 / 5-6 / 1     5 / 5 / 0       7 / 6-8 / 1
1.05, 12     6 / 8 / 2       5 / 7 / 2       5 / 5-6 / 1     7 / 8 / 1
===========  ==============  ==============  ==============  ==============

The worst code error is 4 at typ and slow_hot, 3 at slow_cold and 7 at fast_cold, against the
row's 1. Only the nominal coils keep every draw within one code at every corner. At Q 8 with
the nominal gate coil the draws keep code 5 or 6 at every corner, while the best code stays
where it is at Q 10, up to four codes away. A gate coil 5 % low at fast_cold moves the best
code to 11 while the trim keeps 8 or 9 at Q 10. The next table gives
the worst in-band S11 in dB at the worst kept code, at the best code and at code 8, for the
same runs.

===========  =====================  =====================  =====================  =====================
Lg, Q        typ                    slow_hot               slow_cold              fast_cold
===========  =====================  =====================  =====================  =====================
0.95, 8      -10.5 / -22.2 / -17.8  -9.8 / -24.7 / -24.7   -12.8 / -22.9 / -22.9  -9.2 / -22.1 / -13.9
0.95, 10     -17.4 / -20.8 / -17.4  -17.1 / -21.1 / -21.1  -12.7 / -20.6 / -20.6  -13.7 / -20.7 / -13.7
0.95, 12     -19.0 / -19.0 / -16.6  -18.7 / -18.7 / -18.7  -18.0 / -18.6 / -18.6  -15.3 / -18.9 / -13.4
1.00, 8      -13.1 / -22.3 / -22.3  -15.4 / -22.7 / -16.7  -16.5 / -21.3 / -15.9  -11.3 / -22.9 / -18.5
1.00, 10     -19.4 / -20.7 / -20.7  -19.8 / -21.2 / -15.6  -16.8 / -22.1 / -15.1  -18.7 / -22.8 / -18.7
1.00, 12     -18.8 / -18.8 / -18.8  -14.6 / -19.2 / -14.6  -18.5 / -21.1 / -14.2  -20.9 / -20.9 / -18.0
1.05, 8      -16.9 / -21.4 / -15.7  -15.6 / -20.8 / -12.7  -16.7 / -22.2 / -12.3  -14.2 / -20.4 / -20.4
1.05, 10     -19.4 / -23.2 / -15.0  -18.8 / -21.8 / -12.0  -23.6 / -23.6 / -11.7  -17.5 / -21.2 / -19.9
1.05, 12     -14.2 / -22.4 / -14.2  -14.4 / -21.0 / -11.4  -16.7 / -22.2 / -11.1  -18.5 / -20.8 / -18.5
===========  =====================  =====================  =====================  =====================

s11_kept_coils is -10.51, -9.82, -12.70 and -9.21 dB at typ, slow_hot, slow_cold and
fast_cold, so it misses the -10 dB limit at slow_hot and fast_cold (Lg 0.95, Q 8) and the
-12 dB goal at typ, slow_hot and fast_cold. The untrimmed code 8 stays at -11.1 dB or better in every case, so for these
coils the trim gains nothing over code 8, and in the worst cases it loses.

The model_coils bench also prints the tracking, the move of the detected peak for each code that the
best code moves between Lg 0.95 and 1.05 at Q 10. The detected peak is interpolated with a
parabola through the largest of the model's drain amplitudes at f_trim and its neighbours. It
reads 0.13, 0.69, 0.94 and 0.07 at typ, slow_hot, slow_cold and fast_cold. It varies this much
because the detected peak moves by steps rather than smoothly: at slow_cold it lies at 7.74
with Lg 0.95 and at 4.98 with Lg 1.05, while the best code moves from 8 to 5. These figures
are the baseline against which the input network is to be redesigned.

``make lg-window`` runs the same bench with the coils at Q 10 and the gate coil at 0.97 to
1.03 of nominal. The table gives the best code and the worst code error of each gate coil
(model bench, extracted core, with the bias mirror before its repair of section 3.5 and the
input network before section 2.7).

=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Corner     0.97      0.98      0.99      0.995     1.00      1.005     1.01      1.02      1.03
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
typ        9 / 2     8 / 0     8 / 0     8 / 2     8 / 1     7 / 0     7 / 1     7 / 0     7 / 0
slow_hot   7 / 0     7 / 0     7 / 2     7 / 1     7 / 1     6 / 1     6 / 1     6 / 1     6 / 1
slow_cold  7 / 2     7 / 2     7 / 2     6 / 1     6 / 1     6 / 1     6 / 1     6 / 1     5 / 0
fast_cold  10 / 2    10 / 2    9 / 1     9 / 1     9 / 1     9 / 1     9 / 1     8 / 0     8 / 0
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========

The trim holds a gate coil from nominal to 3 % high at every corner. Below nominal it fails
in two ways. With a gate coil 0.5 % low at typ, and 1 % low at slow_hot, a single draw of 24
keeps a code two below the best (6 against 8, and 5 against 7), while at typ a coil 1 to 2 %
low and at slow_hot one 2 to 3 % low hold again. At slow_cold from 1 % low and at fast_cold
from 2 % low the best code rises by one while most draws keep the same codes as at nominal
(5 and 8), so the error is two.

With the input network of section 2.7 the same window gives the best code and worst code error
below (``make lg-window`` after the CI run, model_coils bench, extracted core). Every gate coil
from 3 % low to 3 % high keeps every draw within one code at every corner.

=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Corner     0.97      0.98      0.99      0.995     1.00      1.005     1.01      1.02      1.03
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
typ        8 / 1     7 / 1     7 / 0     7 / 0     7 / 0     7 / 0     7 / 0     7 / 0     6 / 1
slow_hot   7 / 0     7 / 1     7 / 1     6 / 0     6 / 0     6 / 0     6 / 0     6 / 0     6 / 0
slow_cold  7 / 1     7 / 1     6 / 0     6 / 0     6 / 0     6 / 1     6 / 1     6 / 1     6 / 1
fast_cold  8 / 0     8 / 0     8 / 0     8 / 0     8 / 0     8 / 0     7 / 1     7 / 0     7 / 0
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========

7.10 Cdc's loss in the model
----------------------------

With the 5.4 pF Cdc, the model read S21 0.78 to 1.26 dB below the transistors at every code,
over the row's 1 dB at slow_hot and fast_cold, while its best code and S11 agreed (model bench,
extracted core). The core's admittance matrix holds a real part of 0.38 mS in the coupling from
rf_in to the gate, which is Cdc's series loss, and the model had taken it into the gate's
conductance to ground, where it loads the resonant gate node. A scratch solution of the full
admittance matrix with the board's coils gave 14.98 dB at code 7 (typ), the model's equations
13.96 dB and the transistors 14.86 dB. The model now keeps that conductance in Cdc's own branch,
and its equations give 14.86 dB. The S21 error is 0.036 to 0.077 dB at every corner (model
bench, extracted core). With the 1.35 pF Cdc the error had stayed under 0.08 dB.

7.11 Detector noise left out of the model
-----------------------------------------

The datasheet and the README stated without a condition that every draw of the search keeps
a code within one step of the best over the nine coil cases. The model draws the comparator's
noise at each strobe and no other noise, and the detector's own noise at vdet is larger. Most
of it is the thermal noise of XRg on XMd's gate, which the replica XMr does not share, so the
subtraction keeps it, and the output pole leaves strobes 50 ns apart close to independent. A
``.noise`` estimate at the detector's operating point and the search of the datasheet's
section 6.2 with that noise added at each strobe, both run outside the project's benches and
not repeated here, kept some draws more than one step off with the gate coil 5 % low at Q 8.
With the nominal coils every draw stayed within one code. The project's benches cannot show
it, because ngspice's devices are silent in transient and the model's noise term is the
comparator's ``.noise`` alone. The datasheet (sections 6.3 and 8.1) and the README now give
the condition and say that the detector's noise is not modelled. The circuit, the model, the
benches and the rows are unchanged (design review R51).


8 Controller flow
=================

8.1 Density rules with the platform's core ring
-----------------------------------------------

With the platform's default floorplan, the flow's stock ``make drc`` found 14 violations on
the routed controller, all of them global density rules. The 17.5 um margin around the core
ring holds no Activ or Metal1, and the block is too small for the rest of it to make up the
density. The flow now runs without a core ring, with the supply on TopMetal1 stripes and a
2 um core margin, places decap and fill cells before detailed routing (the fill cells
themselves hold no decaps), and takes a run-time copy of the platform's metal fill rules with
a denser fill. Activ then reads 37.3 % against its 35 % minimum and every metal lies between
32 and 54 % (flow bench). A utilisation of 40 % failed the Metal2 and Metal3 minimums, so the
core is at 30 %.

8.2 Result
----------

The routed controller holds 436 standard cells (60 flip-flops, fill and decap cells left
out, counted from the routed DEF) with 7200 um2 of cell area on a 140.0 um square die. With the
slow and fast Liberty corners, a 5 % derate and the 50 ns tester clock, the worst setup slack
is 2.90 ns at the slow corner and the worst hold slack 0.12 ns at the fast corner, with no
router, antenna or KLayout DRC violation (flow bench in the CI run of section 1.12, stock flow
of section 8.3, from an empty folder on two threads). The kit's full KLayout deck was run on
the final GDS of an earlier design of the controller, before the power-down input, outside
the bench, and found no error. It was not run on this one.

8.3 Stock flow with its overrides in one place
----------------------------------------------

The flow carried hook scripts for the routing tracks, the global routing adjustment, a timing
repair after the clock tree and the decaps ahead of detailed routing, and its driver rewrote
the platform's fill rules at run time. Each was tried against the platform's own setting,
one at a time, on the controller before the repair of section 4.18 (scratch flow runs from an
empty folder). The platform's tracks and its global routing adjustment of 0.05 gave 3.035 ns
of setup and 0.198 ns of hold slack with no violation. Decap and fill cells placed by the
stock step after routing kept every density rule. The stock repair during clock-tree
synthesis, with the ports timed from the clock pin, left 0.129 ns of hold slack against
0.199 ns. The platform's fill rules left seven density violations (Metal2 to Metal5,
Metal2 and Metal3 fill, TopMetal1). The hooks are gone, the fill rules are a file of the
project (``flow/fill.json``) that ``flow/config.mk`` points to, and every setting that differs
from the platform's stands in that file with its reason. The ringless grid stays a script,
because the platform's grid has no setting for it. With the repaired controller, a hold
margin of 0.2 ns in the repair gave 2.912 ns of setup and 0.119 ns of hold slack, and with
the platform's placement density of 0.65 in place of 0.60, 2.902 and 0.121 ns, so that
setting is gone too.

9 Power-down
============

9.1 Switches
------------

pd acts in the mirror, at the test-mode enable and at the strobe, so the core and the bank are
unchanged and the gate carries no new device. XPDI pulls iref to vss, which turns off the
reference and every leg, and takes a reference current that the SoC leaves on at 26 to 46 mV
(pd bench, every corner). XPDV pulls vbias to vss, and the gate follows through Rb. XPDQ
opens XQ's drain, because with the stack at vss XQ would otherwise run fully on into XQN.
XPDS lifts sum to vdd (section 9.2). XPDV's drain is the only new capacitance on vbias,
behind Rb's 10 kohm. The enable of the detector and the comparator is test_en and not pd,
from a kit nor2b cell, the strobe is clk and enable, from a kit and2 cell (section 9.6), and
trim_ctrl takes pd as test_en low and clears its test_en synchroniser at once (section 9.7).

9.2 Legs' leakage copied into the stack
---------------------------------------

The first cut drew 0.90 uA with pd high at ff, 1.32 V and 85 C (pd bench, crossing
ff_hot_high_bcs, schematic). The mirror's share was 369 nA. The legs leak about 140 nA with
their gates at vss, and XPD, floating 94 mV under vdd, passed it while XPO copied it into the
stack and XRS to XPDV. XPDS now lifts sum to vdd in power-down. Of what is left, the detector
draws 262 nA, the kit buffers about 100 nA and the comparator 49 nA (operating point with pd
high, schematic).

9.3 Level-shift switch on XQ's source
-------------------------------------

XPDQ was first a PMOS between vdd and XQ's source. Its drop of about 2 mV at the largest Iq
lowered the stack, and with it the replica cascode's margin, from 44.69 to 41.86 mV at ff,
1.32 V and 85 C and by about 2 mV at the corners (bias bench, schematic). The mirror check
also read 5.14 % at slow_hot, because its copy of XQ kept its source at vdd and overstated Iq.
XPDQ is now an NMOS on XQ's drain, gated by pd_b, where its drop leaves Iq and the stack as
they were. The margin is 44.68 mV at that crossing and 74.90 mV at typ, and the mirror check
reads 4.74 % at slow_hot, as before the power-down switches (bias and bias_mirror_check
benches, schematic). The check's copy of XQ now takes its drain from q_sw.

9.4 Operating point of the power-down decks
-------------------------------------------

ngspice takes a source's DC value, not its transient value at time zero, for the operating
point of a transient when both are given. The pd deck first gave pd and iref DC values of the
power-down state for its S-parameter run, so its transients started from that state. Each
source's DC value is now that of the transient's start, and the control section alters it for
the S-parameter run. The wake deck switches its state with one DC source that scales the pd
and iref waveforms.

9.5 Wake
--------

After pd falls the gain stays under -30 dB for about 60 ns, while iref, the stack and vbias
come up, and then follows the gate's bias through Rb and Cdc with a time constant near 55 ns.
It is within 0.5 dB of its settled value 230 ns (fast_cold) to 420 ns (slow_cold) after pd
falls (wake bench, extracted core and mirror, 10 ns windows, CI run of section 1.12). The settled value is the gain of
a run from the operating point with pd low at the same 20 ps step, and the wake run ends 1 us
after pd falls. With iref 300 ns late the gain is within 0.5 dB 560 ns after pd falls (typ),
and with iref ramped over 500 ns after 570 ns (slow_cold), so the wake time counts from the
later of the two (scratch decks, schematic).

9.6 Test clock in power-down
----------------------------

With the strobe buffered from clk alone, a 20 MHz clock left running with pd high drew
1.62 uA at ff, 1.32 V and 85 C, against 0.76 uA with the clock stopped, and 0.52 uA at typ
(scratch pd deck, schematic). The strobe is now clk and enable from a kit and2 cell of the
buffer's output drive, so nothing inside the macro switches, and the pd bench runs the clock.

9.7 Short pd pulse
------------------

pd reached trim_ctrl's sequencer only through the test_en synchroniser, so a pulse between
two rising clock edges, or one while the clock was stopped, ended no sweep. The sweep then
went on with the readings of a detector that was still settling, and kept 6 instead of 7 in an
Icarus case with readings low for 400 ns after pd falls. On the transistors a 20 ns pulse left
vdet 10.3 mV low 300 ns after pd fell (scratch deck, typ, schematic). pd now clears the
synchroniser asynchronously, and the controller bench holds both pulses. test_en low now
clears it the same way (section 4.18).

9.8 Power-down deck with the comparator clocked
-----------------------------------------------

In the first CI run of the power-down mode the planted fault detector_on_in_pd, which leaves
the detector and the comparator on with pd high, was not judged caught. Its pd run at
slow_cold stopped on a timestep too small at 13 ns, at the detector's enable inverter, and
with the fault redrawn as the enable gate's pd input tied to vss, at 713 ns at the drain
coil. With the trapezoidal rule the run at fast_cold stopped at 1.66 us at the input port.
The pd deck's transients had steps of up to 1 ns, and the comparator, which the real design
turns off, was then latching every 25 ns. Steps of at most 0.5 ns run every corner with
either fault, and the design's own figures move by under 0.002 uA (pd bench, extracted core
and mirror). That fault's runs then took about 2 minutes each and its check 8.7 minutes, which
made the second CI run 45.8 minutes long. The deck's transients now end 1.5 us after pd rises
instead of 3 us, and the supply current is the mean from 1 to 1.5 us. It still falls slowly
there, so the figure is higher, 0.098 uA against 0.060 uA at typ, and the fault's runs take
about 85 seconds. The planted faults' check then took 6.4 minutes in the last CI run (section
1.12). At ff, 1.32 V and 85 C the supply current is 0.74 uA, and 0.85 uA with 200 uA left in
iref (pd bench, crossing run, extracted core and mirror).
