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
               clk, rst_n, test_en, start --> trim_ctrl --> bank[3:0]   | cmp
                                                   ^--------------------+
```

## Results

The table lists each row of the specification with its worst figure over the corners it
names, from `signoff run signoff/foslar.toml` on the schematic with estimated wire loads (no
layout is drawn yet). The bench and the corner of the worst figure are named in each row.

| Row | Limit | Worst | Bench | Corner | View |
|---|---|---|---|---|---|
| S21 at 2.45 GHz, best code | at least 10 dB | 15.08 dB | sparam | slow_hot | schematic |
| Noise figure at 2.45 GHz (.noise estimate) | at most 5 dB | 2.67 dB | noise | slow_hot | schematic |
| S11 over 2.40 to 2.48 GHz, best code and neighbours | at most -10 dB | -16.58 dB | sparam | slow_cold | schematic |
| S11 over 2.40 to 2.48 GHz, untrimmed code 8 (printed) | at most -10 dB | -13.76 dB | sparam | slow_cold | schematic |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 3.727 | sparam | fast_cold | schematic |
| abs(delta), 0.1 to 10 GHz, all codes | below 1 | 0.994825 | sparam | slow_hot | schematic |
| Stage current error after trim | at most 5 % | 2.16 % | bias | fast_cold | schematic |
| Stage current error after trim, 30 mismatch samples | at most 5 % | 1.40 % | bias | typ, sample 14 | schematic |
| Stage current error untrimmed (printed) | at most 5 % | 4.27 % | bias | slow_cold | schematic |
| Kept code against best code, co-simulated logic | at most 1 | 1 | trim | typ | schematic |
| Kept code against best code, on the model | at most 1 | not built | model | | model |
| Supply power, detector and comparator off | at most 12 mW | 6.68 mW | power | typ | schematic |
| Tone gain at the kept code | at least 10 dB | 15.95 dB | trim | typ | schematic |
| Tone gain from power-up | at least 10 dB | 14.76 dB | tran | slow_hot | schematic |
| Model S21 against transistors | at most 1 dB | not built | model | | model |
| Controller reset, unknown outputs | 0 | 0 | logic | Icarus | RTL |
| IIP3 (stretch) | at least -10 dBm | -3.44 dBm | linearity | typ | schematic |
| Input P1dB (stretch) | at least -20 dBm | -14.77 dBm | linearity | typ | schematic |

The design-review bounds of the test mode are held as goals. The detector rises 426 mV at its
worst corner (slow_hot) and steps 5.94 mV for a power 1.5 % below the peak, its ripple is
0.057 mV (fast_cold), and the comparator's noise, an estimate from .noise, is 429 uV (slow_hot),
all from the detector and comparator benches on the schematic. On the whole macro the second
neighbours of the detected peak read only 1.9 mV below it at typical (trim bench, schematic),
against 5 mV wanted, so that goal is open. Every open item is listed in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items in `signoff/pending`, which CI prints.

The typical sign-off of the whole macro (the co-simulated trim, the tone gain from power-up
and the supply power, at the typical corner) is run with

```
make typical
```

and every test, with the full sign-off run over all corners, with

```
make test
```

`make unit` runs only the measurement tests and the controller bench, and
`make sim BENCH=sparam CORNER=slow_cold` runs one bench at one corner. CI (`.ci/run`)
installs the Python packages (numpy, scipy, scikit-rf, pytest) and calls `make test`.

## Contents

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, and the macro top `foslar.spice` |
| rtl/ | `trim_ctrl.sv`, the test-mode controller |
| tb/ | the controller's self-checking bench and its d_cosim wrapper |
| benches/ | ngspice decks, their measurement scripts and the off-core coils |
| scripts/ | `size_lna.py`, the input-network sizing |
| tests/ | measurement tests, their cases and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review, design notes |
