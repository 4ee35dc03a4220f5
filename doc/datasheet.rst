================
Foslar datasheet
================

1 Description
=============

Foslar is a 2.45 GHz low-noise amplifier hard macro on IHP SG13G2 for the receiver of a
short-range radio SoC. It is an inductively degenerated cascode of sg13_lv devices with off-core
gate, source and drain coils (Q of 10). A 4-bit cap_cmim bank across the gate and source of the
input device re-centres the input resonance, and a replica-mirror bias with a 4-bit trim sets
the stage current to 25 times the reference current. A square-law detector on the drain, a
StrongARM comparator and the controller trim_ctrl let a production tester trim the input match
through a test mode. A power-down pin pd turns the stage, the mirror and the test mode off.

::

              Lg (off-core)          +----------------- foslar -------------------+
    50 ohm --- ooo --- rf_in --||----+-- gate -- M1 -- M2 (gate at vdd) -- ld ----+--- ooo --- vdd
    port 1                   Cdc     |    |      |                           |    |   Ld (off-core)
                                     | Rbias   src ---- ooo ---- vss         +-||-+-- rf_out -- 50 ohm
                                     |    |        Ls (off-core)            Cout  |
                  cap_bank ----------+ gate-source, 4 bits         detector <-----+ (ld)
                  bias_mirror -------- vbias (replica of M1 and M2)     | vdet
                  iref --------------> bias_mirror, bias_trim[3:0]      v
                  level (tester) -------------------------------> comparator
                  pd -----------------> bias_mirror, detector, comparator, trim_ctrl (high: off)
                  clk, rst_n, test_en, start --> trim_ctrl --> bank[3:0]   | cmp
                                                      ^--------------------+

2 Pins
======

The macro has the pins below. Supplies are vdd and vss.

========================  =========  ==============================================================
Pin                       Direction  Function
========================  =========  ==============================================================
rf_in                     analog in  input after the off-core gate coil, DC-blocked inside
src                       analog     source of the input device, to the source coil
ld                        analog     drain of the cascode, to the drain coil from vdd
rf_out                    analog     output through the series capacitor, into 50 ohm
iref                      analog in  reference current of 200 uA pushed in by the SoC
bias_trim[3:0]            in         stage current trim, 8 is the untrimmed setting
bank_code[3:0]            in         fused bank code, used while test_en is low
pd                        in         power-down, high: stage, mirror, detector and comparator off
clk                       in         20 MHz test clock
rst_n                     in         active-low reset of trim_ctrl
test_en                   in         test mode: detector and comparator on, trim_ctrl drives the bank
start                     in         starts one sweep of the sixteen bank codes
level                     analog in  comparator level from the tester, 0.2 to 1.0 V
kept[3:0]                 out        bank code kept by the last sweep
done, wide, empty         out        sweep finished, run longer than three codes, no code beat the level
========================  =========  ==============================================================

3 Operating conditions
======================

The macro is specified over the conditions below.

=========================  ======================  =============================================
Condition                  Range                   Notes
=========================  ======================  =============================================
Supply vdd                 1.08 to 1.32 V          one supply for the amplifier and the test mode
Temperature                -40 to 85 C
Reference current iref     200 uA                  pushed into iref
Test clock clk             20 MHz                  test mode only
Tester level               0.2 to 1.0 V            test mode only
Trim tone                  -33 dBm at 2.11 GHz     available power from 50 ohm, test mode only
Coils Lg, Ls, Ld           11.1, 0.33, 7.5 nH      Q of 10 at 2.45 GHz, 8.6 at 2.11 GHz
=========================  ======================  =============================================

4 Performance
=============

The sign-off corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss,
1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), with the worst-case passives at the slow
corners and the best-case ones at the fast corner. Every figure comes from a bench of
``signoff/foslar.toml`` run by ``signoff run`` on the extracted core (lna_core, cap_bank and
bias_mirror, capacitance only), with the detector, the comparator and the kit buffers on
their schematics. The model's figures are marked as such. Codes are chosen at the corner's
process at 1.20 V and 27 C and judged at the corner's own supply and temperature, because a
part keeps one fused code. Noise figure is an estimate from ``.noise``.

4.1 Figures at every corner
---------------------------

The table gives each figure of the specification at each corner, with its limit and bench.

========================================  ============  =========  =========  =========  =========  =========
Figure                                    Limit         typ        slow_hot   slow_cold  fast_cold  Bench
========================================  ============  =========  =========  =========  =========  =========
S21 at 2.45 GHz, best code (dB)           >= 10         14.86      13.52      14.79      15.41      sparam
Noise figure at 2.45 GHz (dB)             <= 5          2.35       3.00       2.00       1.83       noise
S11, 2.40 to 2.48 GHz, trimmed (dB)       <= -10        -15.42     -14.48     -15.60     -15.55     sparam
S11, 2.40 to 2.48 GHz, code 8 (dB)        printed       -15.42     -12.71     -12.47     -19.55     sparam
Rollett K, 0.1 to 10 GHz, all codes       > 1           2.77       3.18       3.00       2.61       sparam
abs(delta), 0.1 to 10 GHz, all codes      < 1           0.992350   0.992781   0.992630   0.991720   sparam
Stage current error, trimmed (%)          <= 5          0.36       0.97       0.58       1.48       bias
Stage current error, code 8 (%)           printed       0.36       0.97       0.58       1.48       bias
Replica cascode Vds - Vdsat (mV)          goal >= 50    75         94         96         74         bias
Stage current step, 1.08 or 1.32 V (%)    goal <= 1     0.73       0.95       0.58       0.79       bias
Tone gain from power-up (dB)              >= 10         14.79      13.33      14.66      15.38      tran
Model S21 against transistors (dB)        <= 1          0.055      0.047      0.036      0.077      model
Kept code against best, model (codes)     <= 1          0          0          0          0          model
Supply current, pd high (uA)              <= 1          0.098      0.139      0.046      0.081      pd
Wake time after pd falls (ns)             <= 1000       300        370        420        230        wake
S11 at 2.45 GHz, pd high (dB)             printed       -7.75      -10.26     -9.73      -5.95      pd
========================================  ============  =========  =========  =========  =========  =========

The figures below are specified at typical alone.

===============================================  ============  ===========  ==========
Figure                                           Limit         typ          Bench
===============================================  ============  ===========  ==========
Kept code against best, co-simulated logic       <= 1          0 (7 / 7)    trim
Tone gain at the kept code                       >= 10 dB      14.81 dB     trim
Supply power, test mode off                      <= 12 mW      6.75 mW      power
Stage current error, trimmed, 30 samples         <= 5 %        1.29 %       bias
IIP3 (stretch)                                   >= -10 dBm    -2.93 dBm    linearity
Input 1 dB compression point (stretch)           >= -20 dBm    -13.78 dBm   linearity
===============================================  ============  ===========  ==========

The tone gain from power-up is taken at the code that the production search keeps on the
model at each corner (7, 6, 6 and 8), fused into bank_code. It is read 400 to 500 ns after
the supply ramp, before the stage has settled at slow_hot (section 6.2).

The trim bench's figures come from the whole macro with the core extracted and trim_ctrl
co-simulated, at a 15 ps trapezoidal step with pre-warped tones, where held-code references
agree with the sweep's readings within 0.009 mV.

The replica loop shows no overshoot for a 5 % step of iref at any corner and settles within
0.0001 % after the supply and reference ramp up together (bias_loop bench).

4.2 Bias error before and after trim
------------------------------------

The stage current error is given against 5.0 mA in the table below, before trim (code 8) and
after it, from the bias bench on the extracted mirror and core.

=========  =================  ===============  ====================================
Corner     Untrimmed          Trimmed          Trimmed, 30 mismatch samples
=========  =================  ===============  ====================================
typ        0.36 %             0.36 %           0.03 to 1.29 %
slow_hot   0.97 %             0.97 %           not run
slow_cold  0.58 %             0.58 %           0.02 to 1.72 % (goal 2.5 %)
fast_cold  1.48 %             1.48 %           not run
=========  =================  ===============  ====================================

Untrimmed over the 30 samples at typ, the error reaches 10.2 %, which the trim brings to 1.29 %,
and at slow_cold 10.9 % and 1.72 %.

The replica's cascode keeps 74 mV or more above saturation at every corner (fast_cold
worst), because a level-shift loop holds the top of the replica stack one PMOS source-gate
voltage under vdd. The trimmed stage current moves by at most 0.87 % from its value at
1.20 V when the supply goes to 1.08 or 1.32 V, 0.95 % at slow_hot. Both figures come from the bias
bench on the extracted mirror and core.

4.3 Match against the bank code
-------------------------------

The bank's code sets the match as the table below gives, from the sparam bench. The S11
figures are the worst in band over the best code and its two neighbours, and over code 8
alone, which is the untrimmed setting.

=========  =========  ==============  ==============
Corner     Best code  S11 at best     S11 at code 8
=========  =========  ==============  ==============
typ        7          -15.42 dB       -15.42 dB
slow_hot   6          -14.48 dB       -12.71 dB
slow_cold  6          -15.60 dB       -12.47 dB
fast_cold  8          -15.55 dB       -19.55 dB
=========  =========  ==============  ==============

.. image:: sparam_typ.png
.. image:: s11_by_code.png

4.4 Power-down
--------------

With pd high the stage, the mirror, the detector and the comparator are off, whatever test_en
says. The pd bench holds test_en high with the 20 MHz test clock running, raises pd and turns
the reference off, and takes the supply current as its mean from 1 to 1.5 us later in the same
transient, while it is still falling slowly. The table gives the power-down figures at each
corner and at ff, 1.32 V and 85 C, the crossing of most leakage (pd bench, extracted core and
mirror, the corners from the CI run of the design notes' section 1.12 and the crossing from a
separate run of the crossing configuration).

========================================  =========  =========  =========  =========  ==============
Figure                                    typ        slow_hot   slow_cold  fast_cold  ff, 1.32 V, 85 C
========================================  =========  =========  =========  =========  ==============
Supply current, reference off (uA)        0.098      0.139      0.046      0.081      0.74
Supply current, 200 uA left in iref (uA)  0.100      0.151      0.046      0.081      0.85
iref pin, 200 uA left in iref (mV)        32         46         39         26         33
S21 at 2.45 GHz, pd high (dB)             -35.2      -36.1      -35.8      -34.8      -35.0
========================================  =========  =========  =========  =========  ==============

A reference current that the SoC leaves on goes to vss inside the macro and does not reach
the supply figure, which is taken from a separate source in that case. The wake time runs
from the fall of pd, with the reference turned on at the same time, to the tone gain within
0.5 dB of its settled value, read in windows of 10 ns. The gain stays off for about 60 ns
and then follows the gate's bias through Rbias and Cdc.

4.5 Noise and stability
-----------------------

The noise figure is an estimate from ``.noise`` with the source resistor held at 290 K. K
stays above 2.6 at every code and corner from 0.1 to 10 GHz. abs(delta) is above 0.99 at
0.1 GHz for any stable part, because Ld shorts the drain and Cdc opens the input there, so
the margin is judged by K.

.. image:: nf_by_code.png
.. image:: stability_k.png

5 Application
=============

rf_in, src and ld carry no ESD protection, so the SoC's pads must protect them. The gate coil
is centred for no pad capacitance at rf_in. A pad with the kit's 2 kV diodes to both rails
adds about 90 fF for an 80 um pad. The first table gives the best code and the trim's kept code
at each corner (typ, slow_hot, slow_cold, fast_cold) with the gate coil left at 11.1 nH, and the
worst trimmed S11 over the best code and its neighbours (c_pad in the board file, sparam bench,
extracted core, codes chosen at 1.20 V and 27 C, kept code by the controller's rule on S21 at
2.11 GHz).

==========  =====================  =====================  ==================
c_pad       Best code              Kept code              S11 trimmed, worst
==========  =====================  =====================  ==================
0 fF        7, 6, 6, 8             7, 6, 6, 8             -14.48 dB
50 fF       4, 4, 4, 5             4, 4, 4, 5             -13.10 dB
100 fF      2, 1, 1, 2             1, 1, 1, 2             -10.03 dB
==========  =====================  =====================  ==================

The bank absorbs a pad of up to about 50 fF with the gate coil and the trim tone unchanged. At
100 fF the best code reaches the bottom of the bank and the match is at its limit, so the gate
coil must be re-centred. The second table gives the re-centred gate coil and the same figures
(same bench).

==========  ==========  =====================  =====================  ==================
c_pad       Lg          Best code              Kept code              S11 trimmed, worst
==========  ==========  =====================  =====================  ==================
50 fF       9.8 nH      7, 6, 6, 8             6, 5, 5, 6             -12.76 dB
100 fF      8.8 nH      7, 6, 6, 8             4, 4, 4, 5             -10.90 dB
==========  ==========  =====================  =====================  ==================

A re-centred gate coil with a pad lowers the input Q, so the trim tone of section 6.2 keeps a
code 1 to 3 steps below the best. A part with a re-centred gate coil therefore needs f_trim
chosen again, and the nine coil cases of section 6.3 then hold only within two codes (scratch
sweeps of the whole macro at 2.05 GHz for 50 fF and 1.95 GHz for 100 fF, extracted core, S21 at
f_trim without the detector).

A receiver that shares its antenna holds pd high while it is idle. The SoC should turn iref
off with pd, although a reference left on is safe (section 4.4). Turning iref off alone does
not power the macro down, because the mirror's level shift then keeps about 15 uA flowing
(schematic, slow_cold). The gain returns within 0.5 dB of its settled value at most 420 ns
after pd falls, or after iref arrives if it comes later. pd may be high while the supply
ramps.

6 Production trim
=================

6.1 Stage current
-----------------

With test_en low and 200 uA into iref at 1.20 V and 27 C, the tester steps bias_trim through
its sixteen codes, measures the supply current and fuses the code whose stage current is
nearest 5.0 mA. One step is about 3 % of the stage current.

6.2 Input match
---------------

The input match is trimmed with a tone below the band, because the detected output peaks at
a smaller bank capacitance than the best match at the same frequency.

1. Hold rst_n low for at least one clk cycle, then raise it and set test_en.
2. Apply a tone of -33 dBm at 2.11 GHz to the input port from 50 ohm, and run clk at 20 MHz.
3. Wait at least 0.5 us for the detector bias to settle.
4. Set level to 0.2 V and raise start for at least two clk cycles. A sweep takes about 100 clk
   cycles (5 us), after which done is high.
5. While done is high and wide is high, raise level by 10 mV and pulse start again.
6. At the first sweep that ends with wide low, whether empty is high or not, step level back
   by 10 mV and go on raising it in steps of 0.25 mV, because neighbouring codes differ by
   about a millivolt near the top. At each later empty sweep, step level back by the last step
   and halve the step.
7. Stop when done is high and wide and empty are both low. Fuse kept into bank_code and clear
   test_en. The bank returns to bank_code as soon as test_en is low, with or without clk.

The tester must keep the timing limits below.

=====================================  ====================  ======================================
Limit                                  Value                 Reason
=====================================  ====================  ======================================
Supply and iref on to the first start  >= 2 us               gate bias through Rb and the 5.4 pF Cdc
pd low through the trim                whole trim            pd high ends a sweep as test_en low does
pd low to the first start              >= 2 us               the same gate bias after power-down
rst_n low                              >= 1 clk cycle        asynchronous reset of trim_ctrl
test_en high to the first start        >= 0.5 us             detector bias at the slow and cold corner
start high                             >= 2 clk cycles       two-flop synchroniser, one edge is seen
rst_n high to the first start          >= 1 clk cycle        a start at the first edge counts as held
test_en high through a sweep           whole sweep           one low cycle ends the sweep without done
level settled before start             >= 100 ns             7.1 kohm and 710 fF inside the macro
Sweep length                           about 100 clk cycles  96 cycles and the synchroniser latency
=====================================  ====================  ======================================

The stage current comes within 1 % of its final value 0.62 us after the supply ramp at slow_hot
(scratch run of the bias_loop netlist), and a held code reads within 9 uV of the sweep's reading
1.4 us after it at typ (trim bench deck), so the first start must wait 2 us after power-up.

The controller's outputs around a sweep are listed below, as the controller's own bench shows
them (logic bench, Icarus, RTL). An edge is a rising edge of clk, and done rises at the ninth
edge after code 15 appears on bank.

=============================================  ===============================================
Event                                          Outputs
=============================================  ===============================================
start before the first edge after rst_n rises  none, the start counts as held through reset
start earlier in a sweep                       none, the start is ignored
start in the two clk cycles before done        a new sweep starts, so done is high for one or
                                               two cycles only
start after done                               done, wide and empty stay for two clk cycles
                                               after the edge that first sees start high
code 15 ends                                   bank shows bank_code for three clk cycles, then
                                               kept as done rises
test_en low or pd high, for any time           the sweep ends without done, and bank shows
                                               bank_code with the flags low at once and until
                                               the next sweep ends
reset, or a sweep ending with empty            kept is 0
sweep ending with wide                         kept is the centre of the longest run
sweep aborted before done rises                kept holds its previous value
test mode with no sweep running                bank shows bank_code unless done is high with
                                               wide and empty low
=============================================  ===============================================

At typical the three highest readings are codes 7, 6 and 8 (0.55175, 0.55030 and
0.55004 V) and the fourth, code 5, reads 0.54644 V (held-code reference runs of the trim
deck, typ, extracted core, 15 ps converged step). The level of 0.54824 V between the third and
fourth is the trim bench's level, and the third and fourth readings lie 3.6 mV apart. The
latch's decision flips within 0.1 mV of each of the four highest readings (decision_offset,
trim bench), so the comparator compares the readings and its kickback does not decide the
run.

.. image:: trim_readings.png

6.3 Coil tolerance
------------------

The coils are parts with a tolerance, and the trim is judged over nine coil cases: the gate
coil at 0.95, 1.00 and 1.05 of its nominal 11.1 nH, each with all three coils at Q 8, 10 and
12. A coil's series loss is fixed, so its Q falls in proportion to frequency, and the trim
tone at 2.11 GHz sees Q 6.9, 8.6 and 10.3 in these cases. The table gives the worst in-band
S11 in dB at the worst code that the production search kept, at the transistors' best code
and at code 8, in that order (model_coils bench, 24 draws of the search on the model, S11 from
the extracted core).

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

With the comparator's noise alone, the procedure keeps every draw within one code of the best
in every case at every corner, and the S11 at the kept code is -14.3 dB or better. The model
leaves out the detector's own noise, which is larger than the comparator's. With it, some draws
keep a code more than one step off with the gate coil 5 % low at Q 8. Code 8 left untrimmed
reaches -9.5 dB with the gate coil 5 % high and Q 12, so the trim is needed to hold the match
over the coils' tolerance. The coil cases were run at the four sign-off corners. At ss with
best-case passives, 1.08 V and 85 C, a gate coil 5 % low at Q 8 makes some draws keep a code
two steps off (design review R33).

With the coils at Q 10, every gate coil from 3 % low to 3 % high keeps every draw within one
code at every corner (``make lg-window``, model_coils bench, extracted core), and so does every
combination of Lg and Ls 5 % low or high (``make coil-tolerance``, model bench, extracted core).

7 Controller
============

trim_ctrl holds each code for six clk cycles (set, two cycles to settle, three strobes), takes
the majority of the three strobes, keeps the longest run of codes that beat the level (the
first of equal runs) and reports kept = first + (length - 1) / 2. It raises wide for a run
over three codes and empty when no code beats the level, and a sweep that ends wide or empty
keeps bank_code on the bank. pd high acts as test_en low: a sweep ends without done, the flags
drop and the bank returns to bank_code at once, and a start is ignored. Both clear the
controller's test-mode synchroniser without a clock, and test mode returns two edges after
test_en rises, once the sweep and the flags are cleared.

The controller passes its self-checking bench around the model (failures 0) and a reset test
in Icarus (unknown outputs 0), both at the logic bench. It goes through the kit's stock
OpenROAD flow by ``flow/run_flow.sh``, with the overrides of ``flow/config.mk``, as the table
below gives (flow bench).

===========================  ===============  ======================================
Figure                       Result           Condition
===========================  ===============  ======================================
Worst setup slack            2.90 ns          slow Liberty corner, 5 % derate
Worst hold slack             0.12 ns          fast Liberty corner, 5 % derate
Violations                   0                router DRC, antennas, KLayout DRC
Cells                        436              60 flip-flops, 7200 um2 of cell area
Die                          140.0 um square  30 % core utilisation target
Clock                        50 ns            20 MHz tester clock
===========================  ===============  ======================================

8 Real-number model
===================

8.1 Structure
-------------

``model/foslar_model.sv`` computes the gain, the match against the code and the detector's
response with complex arithmetic at one frequency. The input loop is Lg and Ls with their
series loss, Cdc with its own loss, the gate's capacitance and conductance to ground, Cgs with the bank's
series R and C at each code, and gm with its transit delay, so the real part at the gate is
gm Ls / C. The gate-to-drain coupling of the layout enters as a Miller term. The output is the
drain tank (Ld with its loss, the de-Q resistor and the cascode's output conductance) with
the detector's load and Cout into 50 ohm. The detector reads its measured law, a table of
readings from 0 to 199 mV on ld, as a square law between neighbouring points, and the model
stops with an error for an amplitude above the table. The comparator has its offset and its
noise, an estimate from ``.noise``, drawn from a seeded generator at each strobe. The
detector's own noise is not modelled. With pd high the detector reads 0 and the
comparator's output is held low.

Every parameter comes from runs of the blocks alone at the same corner in the model bench:
admittances of lna_core with its bias at 2.45 GHz, of cap_bank at each code with its bits
through the kit buffers, a swept-amplitude transient of the detector, loaded by the
comparator's input capacitance, and an AC load run at f_trim, and the comparator's ``.noise``
and a slow ramp for its offset.

8.2 Agreement
-------------

The model bench compares the model's S21 at 2.45 GHz with the transistors' at every code, and
runs the production search of section 6.2 on the model with trim_ctrl in Icarus 24 times with
seeded comparator noise, against the best code of the transistors' exhaustive S11 sweep.
That sweep runs at the corner's own supply and temperature, and its best codes agree with
those of section 4.3, whose codes are chosen at 1.20 V and 27 C.

===========  =============  ================  ==============  ==========  ===============
Corner       S21 error      Best code (S11)   Kept codes      Code error  Within one code
===========  =============  ================  ==============  ==========  ===============
typ          0.055 dB       7                 7               0           100 %
slow_hot     0.047 dB       6                 6               0           100 %
slow_cold    0.036 dB       6                 6               0           100 %
fast_cold    0.077 dB       8                 8               0           100 %
===========  =============  ================  ==============  ==========  ===============

9 Layout
========

The drawn core is three blocks, each from a KLayout script with the kit's PCells and each with
a configuration of its own (``signoff/NAME.toml``: DRC, LVS, extraction and one row on the
block alone).

=============  ==========  ============================================  ==============
Block          Area (um2)  Row, extracted                                Worst
=============  ==========  ============================================  ==============
lna_core       11406       S21 at 2.45 GHz with a stand-in bank          13.28 dB
cap_bank       2280        step error from code to code                  0.26 LSB
bias_mirror    4522        replica current error at trim code 8          4.74 %
=============  ==========  ============================================  ==============

M1 (fingers of 2.4 um) and M2 (fingers of 6 um) sit in two rows of 27 fingers, each with a
dummy at each end, inside a substrate-tie ring, beside the 60 um square Cdc. The bank's sixteen units form a 4 by 4 common-centroid array inside a ring of dummy
plates, with the switches and the DC-path resistors beside it. The mirror's 72 reference and
leg units are single devices in a common-centroid array of five rows of 17 slots with dummies
at the row ends, and the turn-around pair is interdigitated in one row of 22 fingers of 10 um
with a dummy at each end. The power-down switches stand at the mirror's right edge, in the
level-shift row and beside the reference's switch. The mirror's replica current error is worst at slow_hot,
where the leg cascode is left 0.17 V at 1.08 V.

.. image:: layout_lna_core.png
.. image:: layout_cap_bank.png
.. image:: layout_bias_mirror.png

10 Open items
=============

Every figure of the specification that is not met is listed, with its reason, in
``signoff/pending``, which CI prints.

Every row and goal of the sign-off corners is met. The open items are three cases at the
crossings of the specification's ranges, outside the sign-off corners, and the kit's rules that
the project does not measure with a script of its own, because the sign-off's DRC runs the kit's
whole deck. The table gives each figure with its run.

==========================  ===================================================  =====================
Item                        Figure                                               Limit or goal
==========================  ===================================================  =====================
Trim over the coil cases    2 codes at ss, 85 C, best-case passives, Lg 5 %      <= 1 code
                            low, Q 8 (model_coils bench)
Replica cascode margin      44.7 mV at ff, 85 C, 1.32 V (bias bench)             goal >= 50 mV
Stage current step          1.055 % at ss, 85 C, best-case passives (bias        goal <= 1 %
                            bench)
==========================  ===================================================  =====================
