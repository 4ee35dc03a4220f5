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
through a test mode. The macro runs from 1.08 to 1.32 V over -40 to 85 C.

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
clk                       in         20 MHz test clock
rst_n                     in         active-low reset of trim_ctrl
test_en                   in         test mode: detector and comparator on, trim_ctrl drives the bank
start                     in         starts one sweep of the sixteen bank codes
level                     analog in  comparator level from the tester, 0.2 to 1.0 V
kept[3:0]                 out        bank code kept by the last sweep
done, wide, empty         out        sweep finished, run longer than three codes, no code beat the level
========================  =========  ==============================================================

3 Performance
=============

The table gives the worst figure over the four sign-off corners unless a corner is named.
lna_core, cap_bank and bias_mirror are simulated from their extracted layouts (capacitance
only), the detector, the comparator and the kit buffers from their schematics, and each figure
names its bench of ``signoff/foslar.toml``. Noise figure is an estimate from ``.noise``.

=============================================  ==============  ===========  =========  =========
Figure                                         Limit           Worst        Bench      Corner
=============================================  ==============  ===========  =========  =========
S21 at 2.45 GHz, best code                     >= 10 dB        14.35 dB     sparam     slow_hot
Noise figure at 2.45 GHz                       <= 5 dB         2.85 dB      noise      slow_hot
S11, 2.40 to 2.48 GHz, trimmed                 <= -10 dB       -15.33 dB    sparam     slow_hot
S11, 2.40 to 2.48 GHz, untrimmed               printed         -15.07 dB    sparam     slow_cold
Rollett K, 0.1 to 10 GHz, all codes            > 1             2.699        sparam     fast_cold
abs(delta), 0.1 to 10 GHz, all codes           < 1             0.995200     sparam     slow_hot
Stage current error, trimmed                   <= 5 %          2.16 %       bias       fast_cold
Stage current error, trimmed, 30 samples       <= 5 %          1.46 %       bias       typ
Stage current error, untrimmed                 printed         4.27 %       bias       slow_cold
Replica loop overshoot, 5 % step of iref       <= 5 %          0 %          bias_loop  all
Replica loop error after start-up              <= 0.5 %        0.0001 %     bias_loop  typ
Kept code against best code                    <= 1            1                       trim       typ
Supply power, test mode off                    <= 12 mW        6.68 mW      power      typ
Tone gain at the kept code                     >= 10 dB        15.21 dB    trim       typ
Tone gain from power-up                        >= 10 dB        14.03 dB     tran       slow_hot
IIP3                                           >= -10 dBm      -2.46 dBm    linearity  typ
Input 1 dB compression point                   >= -20 dBm      -14.08 dBm   linearity  typ
=============================================  ==============  ===========  =========  =========

The corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V,
-40 C) and fast_cold (ff, 1.32 V, -40 C), with the worst-case passives at the slow corners and
the best-case ones at the fast corner. Codes are chosen at the corner's process at 1.20 V and
27 C and judged at the corner's own supply and temperature, because a part keeps one fused code.

The stage current error is given against 5.0 mA in the table below, before trim (code 8) and
after it, from the bias bench on the extracted mirror and core.

=========  =================  ===============  ====================================
Corner     Untrimmed          Trimmed          Trimmed, 30 mismatch samples
=========  =================  ===============  ====================================
typ        0.59 %             0.59 %           0.04 to 1.46 %
slow_hot   2.68 %             0.07 %           not a row (0.04 to 2.41 %)
slow_cold  4.27 %             1.56 %           not a row (0.89 to 4.04 %)
fast_cold  2.16 %             2.16 %           not a row (0.01 to 2.77 %)
=========  =================  ===============  ====================================

Untrimmed over the 30 samples at typ, the error reaches 8.6 %, which the trim brings to 1.46 %.

The bank's code sets the match as the table below gives, from the sparam bench.

=========  =========  ==============  ==============
Corner     Best code  S11 at best     S11 at code 8
=========  =========  ==============  ==============
typ        8          -16.83 dB       -20.78 dB
slow_hot   6          -15.33 dB       -15.60 dB
slow_cold  6          -16.71 dB       -15.07 dB
fast_cold  9          -18.74 dB       -18.74 dB
=========  =========  ==============  ==============

The S11 figures are the worst in band over the best code and its two neighbours, and over
code 8 alone.

4 Application
=============

rf_in, src and ld carry no ESD protection, so the SoC's pads must protect them. The gate coil
is centred for no pad capacitance at rf_in. With the kit's 2 kV diodes to both rails and an
80 um pad (about 90 fF in all) the best code falls to 1 at every corner, so the gate coil must
be re-centred for the pad that is used.

=========  ===========  =============================================================
Coil       Value        Notes
=========  ===========  =============================================================
Lg         11.8 nH      Q of 10 at 2.45 GHz; 5 % low, the trim can keep a code two off
Ls         0.35 nH      Q of 10 at 2.45 GHz
Ld         7.5 nH       Q of 10 at 2.45 GHz, from vdd
=========  ===========  =============================================================

5 Production trim
=================

5.1 Stage current
-----------------

With test_en low and 200 uA into iref at 1.20 V and 27 C, the tester steps bias_trim through
its sixteen codes, measures the supply current and fuses the code whose stage current is
nearest 5.0 mA. One step is about 3 % of the stage current.

5.2 Input match
---------------

The input match is trimmed with a tone below the band, because the detected output peaks at
a smaller bank capacitance than the best match at the same frequency.

1. Hold rst_n low for at least one clk cycle, then raise it and set test_en.
2. Apply a tone of -33 dBm at 2.01 GHz to the input port from 50 ohm, and run clk at 20 MHz.
3. Wait at least 0.5 us for the detector bias to settle.
4. Set level to 0.2 V and raise start for at least two clk cycles. A sweep takes about 100 clk
   cycles (5 us), after which done is high. A start pulse shorter than one clk cycle can be
   missed, and a start during a sweep is ignored.
5. While done is high and wide is high, raise level and pulse start again. Steps of 10 mV
   may be used while more than eight codes beat the level, and steps of 0.25 mV near the top,
   because neighbouring codes differ by about a millivolt there.
6. If a sweep ends with empty high, step level back by one step, halve the step, and repeat.
7. Stop when done is high and wide and empty are both low. Fuse kept into bank_code and clear
   test_en. The bank returns to bank_code as soon as test_en is low, with or without clk.

Keep test_en high for the whole sweep. A sweep that test mode leaves, even for one clk cycle,
ends without done.

At typical the three highest readings are codes 6 to 8 (0.6977 to 0.6981 V) and the fourth,
code 5, reads 0.6965 V (trim bench, typ, extracted core, 30 ps step, run with a level above
every reading). The level of 0.6971 V between them keeps code 7 against a best code of 8 in
the trim bench's run at that level (typ, extracted core).

6 Layout
========

The drawn core is three blocks, each from a KLayout script with the kit's PCells and each with
a configuration of its own (``signoff/NAME.toml``: DRC, LVS, extraction and one row on the
block alone).

=============  ==========  ============================================  ==============
Block          Area (um2)  Row, extracted                                Worst
=============  ==========  ============================================  ==============
lna_core       5960        S21 at 2.45 GHz with a stand-in bank          15.15 dB
cap_bank       2280              step error from code to code              0.26 LSB
bias_mirror    7366        replica current error at trim code 8          3.27 %
=============  ==========  ============================================  ==============

M1 and M2 sit in one row of 27 fingers each with a dummy at each end, inside a substrate-tie
ring. The bank's sixteen units form a 4 by 4 common-centroid array inside a ring of dummy
plates, with the switches and the DC-path resistors beside it. The mirror's reference and leg
units are interdigitated in five rows of 17 with dummies at the row ends, and the turn-around
pair is interdigitated between well ties.

.. image:: layout_lna_core.png
.. image:: layout_cap_bank.png
.. image:: layout_bias_mirror.png

7 Open items
============

Every row of the specification that is not met or not built yet is listed, with its reason,
in ``signoff/pending``, which CI prints. The real-number model and the flow of trim_ctrl are
not built yet.
