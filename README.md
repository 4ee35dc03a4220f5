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

RESULTS_TABLE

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
| doc/ | design review, design notes |
