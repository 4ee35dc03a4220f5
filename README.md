# Foslar

Foslar is a 2.45 GHz low-noise amplifier hard macro for the receiver of a short-range radio
SoC on IHP SG13G2. It is an inductively degenerated cascode on sg13_lv devices, running from
1.08 to 1.32 V over -40 to 85 C, with its gate, source and drain coils off the core. A 4-bit
cap_cmim bank across the gate and source of the input device re-centres the input match, and a
production tester trims it through a built-in test mode. A replica-mirror bias with a 4-bit
trim sets the stage current from a reference current of 200 uA.

```
           Lg (off-core)          +------------------ foslar ------------------+
 50 ohm --- ooo --- rf_in --||----+-- gate -- M1 -- M2 (gate at vdd) -- ld ----+--- ooo --- vdd
 port 1                   Cdc     |    |      |                           |    |   Ld (off-core)
                                  | Rbias   src ---- ooo ---- vss         +-||-+-- rf_out -- 50 ohm
                                  |    |        Ls (off-core)            Cout  |
               cap_bank ----------+ gate-source, 4 bits         detector <-----+ (ld)
               bias_mirror -------- vbias (replica of M1 and M2)     | vdet
               iref (bench) ------> bias_mirror, bias_trim[3:0]      v
               level (tester) -------------------------------> comparator (StrongARM)
               pd ----------------> bias_mirror, detector, comparator, trim_ctrl (high: off)
               clk, rst_n, test_en, start --> trim_ctrl --> bank[3:0]   | cmp
                                                   ^--------------------+
```

The macro's pins are listed below. Supplies are vdd and vss.

| Pin | Direction | Function |
|---|---|---|
| rf_in | analog in | input after the off-core gate coil, DC-blocked inside |
| src | analog | source of the input device, to the source coil |
| ld | analog | drain of the cascode, to the drain coil from vdd |
| rf_out | analog out | output through the series capacitor, into 50 ohm |
| iref | analog in | reference current of 200 uA from the SoC |
| bias_trim[3:0] | in | stage current trim, 8 is the untrimmed setting |
| bank_code[3:0] | in | fused bank code, used while test_en is low |
| pd | in | power-down, high: stage, mirror, detector and comparator off whatever test_en says |
| clk | in | 20 MHz test clock |
| rst_n | in | active-low reset of trim_ctrl |
| test_en | in | test mode: detector and comparator on, trim_ctrl drives the bank |
| start | in | starts one sweep of the sixteen bank codes |
| level | analog in | comparator level from the tester, 0.2 to 1.0 V |
| kept[3:0] | out | bank code kept by the last sweep |
| done, wide, empty | out | sweep finished, run longer than three codes, no code beat the level |

## Results

The table lists each row of the specification with its worst figure over the corners it
names, from the benches of `signoff/foslar.toml`. lna_core, cap_bank and bias_mirror are
simulated from their extracted layouts (capacitance only), and the detector, the comparator
and the kit buffers from their schematics. The bench and the corner of the worst figure are
named in each row.

| Row | Limit | Worst | Bench | Corner | View |
|---|---|---|---|---|---|
| S21 at 2.45 GHz, best code | at least 10 dB | 13.52 dB | sparam | slow_hot | extracted core |
| Noise figure at 2.45 GHz (.noise estimate) | at most 5 dB | 3.00 dB | noise | slow_hot | extracted core |
| S11 over 2.40 to 2.48 GHz, best code and neighbours | at most -10 dB | -14.48 dB | sparam | slow_hot | extracted core |
| S11 over 2.40 to 2.48 GHz, untrimmed code 8 (printed) | at most -10 dB | -12.47 dB | sparam | slow_cold | extracted core |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 2.607 | sparam | fast_cold | extracted core |
| abs(delta), 0.1 to 10 GHz, all codes | below 1 | 0.992781 | sparam | slow_hot | extracted core |
| Stage current error after trim | at most 5 % | 1.48 % | bias | fast_cold | extracted core |
| Stage current error after trim, 30 mismatch samples | at most 5 % | 1.29 % | bias | typ | extracted core |
| The same at slow_cold (own row, goal 2.5 %) | at most 5 % | 1.72 % | bias | slow_cold | extracted core |
| Stage current error untrimmed (printed) | at most 5 % | 1.48 % | bias | fast_cold | extracted core |
| Replica cascode Vds - Vdsat (own row, goal) | at least 50 mV | 74 mV | bias | fast_cold | extracted core |
| Stage current step from 1.20 V to 1.08 or 1.32 V (own row, goal) | at most 1 % | 0.95 % | bias | slow_hot | extracted core |
| Replica loop overshoot after a 5 % step of iref | at most 5 % | 0 % | bias_loop | every corner | extracted core |
| Replica loop error after start-up | at most 0.5 % | 0.0001 % | bias_loop | typ | extracted core |
| Kept code against best code, co-simulated logic | at most 1 | 0 (kept 7, best 7) | trim, 15 ps step | typ | extracted core |
| Kept code against best code, on the model | at most 1 | 0 | model | every corner | model, from extracted blocks |
| Supply power, detector and comparator off | at most 12 mW | 6.75 mW | power | typ | extracted core |
| Supply current with pd high (own row) | at most 1 uA | 0.139 uA | pd | slow_hot | extracted core |
| Wake time after pd falls (own row) | at most 1 us | 420 ns | wake | slow_cold | extracted core |
| S11 at 2.45 GHz with pd high (printed) | | -5.95 dB | pd | fast_cold | extracted core |
| Tone gain at the kept code | at least 10 dB | 14.81 dB | trim, 15 ps step | typ | extracted core |
| Tone gain from power-up | at least 10 dB | 13.33 dB | tran | slow_hot | extracted core |
| Model S21 against transistors | at most 1 dB | 0.077 dB | model | fast_cold | model against extracted core |
| Controller bench around the model, failures | 0 | 0 | logic | Icarus | RTL and model |
| Controller reset, unknown outputs | 0 | 0 | logic | Icarus | RTL and model |
| Controller setup slack, slow Liberty, 5 % derate | at least 0 ns | 2.90 ns | flow | slow | routed |
| Controller hold slack, fast Liberty, 5 % derate | at least 0 ns | 0.12 ns | flow | fast | routed |
| Controller routing, antenna and KLayout DRC violations | 0 | 0 | flow | | routed |
| IIP3 (stretch) | at least -10 dBm | -2.93 dBm | linearity | typ | extracted core |
| Input P1dB (stretch) | at least -20 dBm | -13.78 dBm | linearity | typ | extracted core |

The project adds rows of its own on the trim. The detected peak at f_trim, 2.11 GHz, falls on
the best code at every corner (peak_offset 0), and so does the code that the controller's rule
keeps on S21 (kept_offset 0). The peak's drop to its nearer second neighbour is 1.27 % or more
(fast_cold), over its 0.3 % goal. The trim bench runs the trapezoidal rule at a uniform 15 ps
step with pre-warped tones, and held-code references of its highest codes agree with the
sweep's readings within 0.009 mV (reading_error, at most 0.2 mV). Each drawn block has a configuration of its
own: the core's S21 with a stand-in bank, the bank's step error and the mirror's current error,
all extracted.

The design-review bounds of the test mode are held as goals. The detector is square law over
the amplitudes that the trim meets, with an exponent of 1.85 to 1.95 at the four corners
(goal 1.8 to 2.2). It rises 382 mV at its worst corner (fast_cold) and steps 5.58 mV for a
power 1.5 % below the peak, its ripple is 0.014 mV (fast_cold), and the comparator's noise,
an estimate from .noise, is 429 uV (slow_hot), all from the detector and comparator benches
on the schematic. The latch's decision flips within 0.1 mV of each of the four highest
readings at typical (decision_offset, trim bench), and the search on the model keeps a code
within one step of the best with the tone 3 dB below or above its level (tone_margin, model
bench). Every open item is listed in `signoff/pending`.

With pd high the stage, the mirror, the detector and the comparator are off, whatever test_en
says, and trim_ctrl treats pd as test_en low. The supply current with pd high is 0.139 uA or
less at the four corners and 0.74 uA at ff, 1.32 V and 85 C, from a transient with test_en
high and the test clock running (pd bench). A reference current that the SoC leaves on goes
to vss inside the macro, and the gain returns within 0.5 dB of its settled value at most 420 ns after pd falls (wake
bench).

The real-number model (`model/foslar_model.sv`) takes its parameters from runs of the blocks
alone at each corner and agrees with the extracted transistors within 0.08 dB on S21 at
2.45 GHz over all sixteen codes. The production search on the model with trim_ctrl in Icarus,
24 times with seeded comparator noise (the detector's own noise is not modelled, and with it
some draws keep a code more than one step off with the gate coil 5 % low at Q 8), keeps a code
within one step of the best at every corner, over nine coil cases (Lg 5 % low, nominal and
5 % high, each at a coil Q of 8, 10 and 12), and the S11 at the kept code is -14.25 dB or
better (rows trim_coils and s11_kept_coils, model_coils bench). The controller goes through
the kit's stock OpenROAD flow (`flow/run_flow.sh`) at the slow and fast Liberty corners with
a 5 % derate. The datasheet (`doc/datasheet.rst`) gives every figure at every corner and the
production trim procedure.

## Use

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice, Icarus
Verilog, KLayout with its Python module, the IHP SG13G2 kit under `$PDK_ROOT`, and OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`. SIGNOFF OPEN means that everything
that failed is on the list of open items in `signoff/pending`, which CI prints.

The typical sign-off of the whole macro (the co-simulated trim, the tone gain from power-up
and the supply power, at the typical corner) is run with

```
make typical
```

and ends by printing the kept code, the best code, code_error and the tone gains. Every test,
with the full sign-off run of every configuration in `signoff/` over all corners, is run with

```
make test
```

`make unit` runs only the measurement tests and the controller bench, `make layout` draws the
three blocks into `build/gds`, `make plots` renders their pictures in `doc/`, and
`make sim BENCH=sparam CORNER=slow_cold` runs one bench at one corner. `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges,
`make coil-tolerance` the model's trim with Lg and Ls 5 % off nominal, and `make lg-window`
the model's trim with the gate coil from 3 % low to 3 % high, all outside CI.
`make model-tight` reruns both model benches at typ with tighter solver settings, and
`make datasheet-plots` draws the datasheet's plots from a finished sign-off run.

The Python packages that the benches, scripts and tests import are listed in
`requirements.txt`, the one list of them. Every target that runs a bench or a test, and
`make datasheet-plots`, installs them from it first (`make packages`, into the `python3` on
the path), so `make typical` and `make test` need no set-up of their own. CI (`.ci/run`) installs the same list through
`make packages` and calls `make test`. The co-simulated trim is its longest run.

## Contents

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, and the macro top `foslar.spice` |
| layout/ | one KLayout script for each drawn block (lna_core, cap_bank, bias_mirror) |
| rtl/ | `trim_ctrl.sv`, the test-mode controller |
| model/ | `foslar_model.sv`, the real-number model of gain, match and detector |
| flow/ | the stock OpenROAD flow on trim_ctrl: configuration, constraints and driver script |
| tb/ | the controller's unit bench, its bench around the model, the model's trim search and the d_cosim wrapper |
| benches/ | ngspice decks, their measurement scripts and the off-core coils |
| scripts/ | `size_lna.py`, the input-network sizing, `plot_layout.py`, the layout pictures, and `plot_datasheet.py`, the datasheet's plots |
| tests/ | measurement tests, their cases and the planted faults |
| signoff/ | the macro's configuration, one for each drawn block, the locked limits and the open items |
| doc/ | datasheet, design review, design notes, layout pictures made by `make plots` and plots made by `make datasheet-plots` |
