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

The table gives the worst figure over the four sign-off corners unless a corner is named. Every
figure comes from ``signoff run signoff/foslar.toml`` on the schematic (no layout is drawn yet),
with estimated wire loads. The bench is named beside each figure. Noise figure is an estimate
from ``.noise``.

=============================================  ==============  ===========  =========  =========
Figure                                         Limit           Worst        Bench      Corner
=============================================  ==============  ===========  =========  =========
S21 at 2.45 GHz, best code                     >= 10 dB        15.08 dB     sparam     slow_hot
Noise figure at 2.45 GHz                       <= 5 dB         2.67 dB      noise      slow_hot
S11, 2.40 to 2.48 GHz, trimmed                 <= -10 dB       -16.58 dB    sparam     slow_cold
S11, 2.40 to 2.48 GHz, untrimmed               printed         -13.76 dB    sparam     slow_cold
Rollett K, 0.1 to 10 GHz, all codes            > 1             3.727        sparam     fast_cold
abs(delta), 0.1 to 10 GHz, all codes           < 1             0.994825     sparam     slow_hot
Stage current error, trimmed                   <= 5 %          2.16 %       bias       fast_cold
Stage current error, trimmed, 30 samples       <= 5 %          1.40 %       bias       typ
Stage current error, untrimmed                printed         4.27 %       bias       slow_cold
Kept code against best code                    <= 1            1            trim       typ
Supply power, test mode off                    <= 12 mW        6.68 mW      power      typ
Tone gain at the kept code                     >= 10 dB        15.95 dB     trim       typ
Tone gain from power-up                        >= 10 dB        14.76 dB     tran       slow_hot
IIP3                                           >= -10 dBm      -3.44 dBm    linearity  typ
Input 1 dB compression point                   >= -20 dBm      -14.77 dBm   linearity  typ
=============================================  ==============  ===========  =========  =========

The corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V,
-40 C) and fast_cold (ff, 1.32 V, -40 C), with the worst-case passives at the slow corners and
the best-case ones at the fast corner. Codes are chosen at the corner's process at 1.20 V and
27 C and judged at the corner's own supply and temperature, because a part keeps one fused code.

4 Production trim
=================

4.1 Stage current
-----------------

With test_en low and 200 uA into iref at 1.20 V and 27 C, the tester steps bias_trim through
its sixteen codes, measures the supply current and fuses the code whose stage current is
nearest 5.0 mA. One step is about 3 % of the stage current.

4.2 Input match
---------------

The input match is trimmed with a tone below the band, because the detected output peaks at
a smaller bank capacitance than the best match at the same frequency.

1. Hold rst_n low for at least one clk cycle, then raise it and set test_en.
2. Apply a tone of -33 dBm at 2.07 GHz to the input port from 50 ohm, and run clk at 20 MHz.
3. Wait at least 0.5 us for the detector bias to settle.
4. Set level to 0.2 V and pulse start. A sweep takes about 100 clk cycles (5 us), after
   which done is high.
5. While done is high and wide is high, raise level and pulse start again. Steps of 10 mV
   may be used while more than eight codes beat the level, and steps of 0.25 mV near the top,
   because neighbouring codes differ by under 1 mV there.
6. If a sweep ends with empty high, step level back by one step, halve the step, and repeat.
7. Stop when done is high and wide and empty are both low. Fuse kept into bank_code and clear
   test_en.

At typical the detected readings near the peak lie between 0.770 and 0.773 V, and levels from
0.7705 to 0.7715 V keep code 7, against a best code of 8 from an exhaustive S11 sweep (trim
bench, typ, schematic).

5 Open items
============

Every row of the specification that is not met or not built yet is listed, with its reason,
in ``signoff/pending``, which CI prints. The real-number model, the layout of the core and the
flow of trim_ctrl are not built yet.
