=====================
Foslar design review
=====================

1 Scope
=======

The plan of the macro was reviewed before design work, from the specification, the
locked limits and the architecture alone, by hand calculation on an ideal small-signal
model of the input network. A second reading of the plan added two cases (R9 and R10).
A review of the first whole-macro design, by measurement on the schematic and in Icarus,
added R11 to R18. The larger bank step that R11 led to was read against the specification
by a reviewer who had no part in it, with the findings R19 to R22. A review of the extracted
design by measurement added R23 to R27, and a later review of the bias mirror and of CI
added R28 to R32. The redesign of the input network (design notes, section 2.7) was read
against the specification and the coil rows by a reviewer who had no part in it, by
measurement at the corners, at the crossings of the specification's ranges and over the coil
cases, with the findings R33 to R38. The power-down mode was read the same way, by
measurement on the schematic at the corners and crossings and in Icarus, with the findings
R39 to R45. Reviews of the detector, the comparator and the controller on the whole design,
by measurement on the schematic, on the model and with a bench of 6423 random sweeps and
test_en and reset sequences in Icarus, added R46 to R50.
Each finding below has a failing case, a fix and the run that covers it. A covering run
named here is part of ``signoff run signoff/foslar.toml`` unless it says otherwise.

2 Findings
==========

The table lists every finding with its severity and present state.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Ctot of 300 fF and coils of Q 10, the output current per source volt at
       2.45 GHz peaks about 19 % of Ctot below the code of best S11, so a trim tone at
       2.45 GHz keeps a code four to nine steps off.
     - serious
     - The trim tone sits below the band at f_trim, one value for every part, chosen from
       the extracted core. With f_trim at 2.01 GHz the trim keeps code 7 against a best
       code of 8 (trim bench, typ, extracted core, 15 ps converged step). At 2.45 GHz the detected peak would
       sit at code 0 (sparam bench data, typ, schematic).
     - trim bench (transistors, typical); model bench at every corner (trim_model)
   * - R2
     - About 90 fF from gate to ground through Cgd and the cascode makes the detected peak
       move with gm, so gm of plus or minus 25 % keeps a code two steps off with a 3 % step.
     - serious
     - Bank step of about 8 % of Ctot and Cgd in the sizing relations. The gate-to-ground
       budget of 60 fF is not kept: the model's block runs give 52 fF from the core and its
       wiring and 32 fF from the bank at code 8, and 5.7 fF from the gate to ld that the
       stage's gain multiplies (model bench, typ, extracted core). A smaller M1 would change
       the replica ratio of the mirror. The case itself does not occur: at every corner the
       model's trim keeps a code within one step of the best, with gm from 30 to 40 mS.
     - sizing script test with Cgd; model bench at every corner (trim_model)
   * - R3
     - Near the broad detected peak the second neighbour reads only 0.1 to 3 mV lower,
       against 1 mV rms of comparator noise, so runs split.
     - serious
     - Detector rise of at least 0.3 V, a step of at least 5 mV to the second neighbour,
       comparator noise under a fifth of that step, majority of three strobes. Still open
       on the whole macro until the input network's redesign (design notes, section 2.7).
       The second neighbours now read 6.03 mV below the peak at typical (trim bench,
       extracted core). The level input is filtered like vdet, so the latch's kickback stays
       common mode.
     - detector and comparator benches and the trim bench's peak step (goals); controller
       bench cases with a wrong strobe at each code; the logic bench around the model with a
       noisy comparator, and its planted vote fault
   * - R4
     - A single 20 ns pole leaves 3 to 6 mV of RF ripple on vdet, and the strobe phase
       moves from code to code.
     - serious
     - Second filter pole near 5 ns, ripple at the comparator under 0.1 mV.
     - detector bench (goal on ripple_mv)
   * - R5
     - A level above the peak gives an empty sweep that keeps bank_code, and a bench with
       bank_code at the best code passes with a dead detector.
     - serious
     - The trim bench drives bank_code to 0 and scores code_error as 16 unless done is high
       and wide and empty are low.
     - trim bench; model bench's tester search; planted fault of a silent detector, caught
       by trim_model
   * - R6
     - ngspice evaluates the 50 ohm source at the corner's temperature, so a true 5.5 dB
       reads 4.86 dB at slow_hot.
     - serious
     - The noise bench holds its source resistor at 290 K.
     - noise measurement test: a matched 3 dB pad at 85 C reads 3.49 dB
   * - R7
     - A trim leg cut from a 4 um replica is 0.1 um wide, under the kit minimum, and 2.5 %
       steps reach only plus 17.5 %.
     - serious
     - Reference-side current DAC of repeated units of at least 0.5 um by 1 um, 3 % steps,
       range minus 24 % to plus 21 %.
     - bias bench, every corner and 30 mismatch samples
   * - R8
     - At 0.1 GHz abs(delta) is above 0.99 for any stable part, so targets of 0.7 or 0.9
       cannot be met.
     - minor
     - Margin is judged by K, and abs(delta) is printed with six digits.
     - sparam bench
   * - R9
     - A part keeps one trim code and one fused bank code, but benches that trim afresh at
       each corner hide drift. Trimmed at 1.20 V and 27 C and run at 1.32 V, the stage
       current can rise about 6 % through output conductance.
     - serious
     - The bias and sparam benches choose their codes at the corner's process and
       mismatch sample at 1.20 V and 27 C, then judge those codes at the corner's own
       supply and temperature. The case held in simulation: with a diode-connected
       replica, a part trimmed at 1.20 V and 27 C was 9.0 % off at 1.08 V and 7.2 % off
       at 1.32 V (bias bench, typical process, schematic). The replica is now a stack
       whose cascode has its gate at vdd, as M2 does.
     - bias and sparam benches; planted fault that puts the replica cascode gate on vbias
   * - R10
     - The trim may keep a neighbour of the best code, and with the input at 31 + j8 ohm
       at the band edge the neighbour gives S11 of -9.6 dB while the row prints the best
       code's -12 dB.
     - serious
     - s11_trim_db is the worst in-band S11 over the best code and its two neighbours. At
       typical the neighbours read 3 to 4 dB worse than the best code (sparam bench,
       schematic), so the row now reports a neighbour.
     - sparam bench
   * - R11
     - The detected peak is flat. At f_trim the power of the peak's nearer second
       neighbour was only 0.03 to 0.54 % below the peak over the corners, and the trim
       bench's readings, taken with a 30 ps largest step and the trapezoidal rule, matched
       the circuit at 2.097 GHz instead of 2.07 GHz, which decided the kept code.
     - serious
     - The bank step is about 8 % of Ctot (23 fF units), which with f_trim at 2.01 GHz
       gives a drop of 0.29 to 0.42 % at the corners and keeps the detected peak within one
       code over a 60 MHz window (sparam bench, extracted core; trade study in the design
       notes). The time step is mended: the trim deck runs the
       trapezoidal rule at 15 ps and reltol 1e-4 with a uniform step and pre-warped
       tones, and held-code references agree with the sweep within 0.020 mV (design notes
       4.15 and 4.16). With the input network of design notes section 2.7 the drop is
       1.27 % or more at every corner, f_trim is 2.11 GHz, and the trim bench's second
       neighbours read 6.03 mV below the peak.
     - sparam bench rows peak_offset (at most 1, every corner) and peak_drop (printed,
       goal 0.3 %); trim bench rows reading_error, reference_converged_step and
       reference_converged_reltol at typ
   * - R12
     - trim_ctrl's bank multiplexer and done followed the synchronised test_en, so the bank
       kept the test code for two edges after test_en fell, and for good if the tester
       stopped the clock with it.
     - serious
     - The bank multiplexer and the flags followed test_en itself, and now follow the
       synchronised test mode, which test_en low and pd high clear at once (R46).
     - controller bench cases with test_en falling while trimmed, clock running and
       stopped
   * - R13
     - A one-clock drop of test_en in the last code aborted the sweep, but done still rose
       with code 15's vote lost (run 13 to 15 kept 13 with neither flag).
     - minor
     - Leaving test mode also clears the drain counter, so an aborted sweep never raises
       done.
     - controller bench case dropping test_en in each of the six cycles of the last code
   * - R14
     - start held high while rst_n rose started a sweep, because the start synchroniser
       reset to 0.
     - minor
     - The start synchroniser resets to 1, so only a rising edge after reset starts a sweep.
     - controller bench case with start held through reset; cases with a start during a
       sweep, during the drain, with test_en low, shorter than a clock, back-to-back sweeps
       and a comparator that toggles on every strobe; unknown outputs are checked
       throughout
   * - R15
     - At slow_cold M1 and the replica's M1 keep only 60 to 70 mV above Vdsat, the replica
       cascode leaves saturation at the fast corners, and the reference and leg units run
       in triode.
     - minor
     - M1's drain is set by M2's gate at vdd and is not changed. The replica cascode is
       now held in saturation at every corner (R28). The reference and leg units are long
       devices held at one drain voltage by matched cascodes, so their ratio holds in
       triode (design notes 3.4).
     - bias bench figures m1_margin_mv, replica_margin_mv, cascode_margin_mv and
       drain_split_mv at every corner and at the crossings
   * - R16
     - benches/trim.py fell back to a made-up kit path when PDK_ROOT was unset.
     - minor
     - The script stops with a clear error when PDK_ROOT is unset or holds no kit.
     - measurement tests of the trim script with PDK_ROOT unset and with the kit nokit
   * - R17
     - rf_in, src and ld go to off-core coils with no ESD protection inside the macro.
     - minor
     - The datasheet requires the SoC's pad to protect the three pins. With the kit's
       2 kV diodes to both rails and 30 fF estimated for an 80 um pad (the kit's pad model
       is empty), about 90 fF in all at rf_in, the best code moves from 8 to 1 at typ,
       slow_hot and fast_cold (slow_cold was not run), the trimmed S11 stays at -13.1 dB
       or better, and the detected peak stays within one code (sparam bench, extracted
       core). The bank still covers it, with one code to spare, so a part with such a pad
       needs Lg re-centred.
     - one sparam run at each of typ, slow_hot and fast_cold with the pad load, recorded
       in the design notes
   * - R18
     - ``make typical`` ended with the trim's figures cut off, so the kept code and
       code_error never reached the screen.
     - minor
     - The target ends by printing the kept code, the best code, the flags, code_error,
       the tone gains and the supply power.
     - ``make typical``
   * - R19
     - At ss transistors with bcs passives, 1.08 V and 85 C, with the gate coil 5 % low,
       the best code is 12 and the readings' top three are 9 to 11, so the trim keeps 10,
       two steps off (trim deck, schematic, 21 fF units). peak_offset reported 1, because
       it follows the largest reading, not the controller's rule.
     - serious
     - sparam prints kept_code and kept_offset, the code that the controller's rule keeps
       on S21 at f_trim, and kept_offset is a row at every corner. The coil tolerance is
       judged by the rows trim_coils and s11_kept_coils (R27), which the input network of
       design notes section 2.7 meets at every corner. At this crossing one coil case still
       keeps a code two steps off (R33). The gate's capacitance to ground is a
       recorded deviation from the plan (R2).
     - sparam bench row kept_offset; model_coils bench rows trim_coils and s11_kept_coils at
       every corner
   * - R20
     - The trim deck's readings do not follow abs(S21) squared at f_trim: the residual
       falls by about 0.84 mV a code, more than the 1.1 mV between the third and fourth
       codes, and the tester level of 0.771 V sat above every reading.
     - minor
     - The level is set from the trim deck's own readings at the new design and f_trim.
       The residual against abs(S21) squared was not measured again on the extracted core.
     - trim bench at typ; the rerun at 5 ps recorded in the design notes
   * - R21
     - The power gap between the third and fourth codes, where the level sits, fell to
       0.007 to 0.07 % at the slow and fast corners, below the comparator's noise.
     - minor
     - sparam prints level_gap_pct and the trim bench level_gap_mv. The gap is not
       widened, because it falls wherever the continuous peak lies between codes; the
       kept code stays within one step at the corners (kept_offset).
     - sparam and trim benches
   * - R22
     - Bank units of 3.75 um fail TM1.b with 1.57 um between TopMetal1 shapes.
     - minor
     - The units are 3.9 um (23 fF) and the fixed capacitor 3.0 um. DRC is clean.
     - drc of signoff/cap_bank.toml
   * - R23
     - The tran bench ran bank code 7 at every corner, but the production search keeps 5
       at slow_cold and 8 at fast_cold (model bench, extracted core), so main_corners
       judged a code that no part keeps there.
     - minor
     - The board file holds the kept code of each corner. The deck picks it from the
       supply and the temperature, stops at any other corner, and prints the code read
       back from the bank pins (15.73 dB at code 8, tran bench, fast_cold, extracted core).
     - tran bench row main_corners at every corner, with bank_code printed
   * - R24
     - The model bench's detector and comparator decks measure in loops, and a failed
       measurement kept the previous point's value (the comparator reset it to 0, a legal
       reading), so a missing point passed with status 0.
     - minor
     - Every measured value starts at -1, and a value left out of range ends the run with
       an error (design notes 1.9).
     - model bench at every corner; scratch runs with a missing point and a window past
       the end of the run, recorded in the design notes
   * - R25
     - R19 named coil_tolerance and gate_to_ground as open items, but the list of open
       items held neither.
     - minor
     - R19 names the coil rows, which stand in the open items with their figures, and R2
       records the gate's capacitance to ground as a deviation from the plan.
     - ``signoff/pending`` as printed by CI
   * - R26
     - Stale figures: the core's comment gave 16 dB and K above 3, R1 a trim tone of
       2.07 GHz, R17 and the datasheet's application section different pad cases, and
       the datasheet two best codes at slow_hot without saying why.
     - minor
     - The comment gives 15 dB and K above 2.7 (sparam bench, every corner, extracted
       core), R1 gives 2.01 GHz, R17 and the datasheet give the same pad case and
       corners, and the datasheet says that the model bench chooses its best code at the
       corner's own supply and temperature.
     - sparam and model benches at every corner
   * - R27
     - The trim was judged at nominal coils alone. On the model with 24 draws the kept
       code is two codes off with Lg only 1 to 1.5 % off nominal at slow_cold and
       fast_cold, and four codes off with all three coils at Q 8.
     - serious
     - The coils are parts of the board file, with their tolerance cases. The rows
       trim_coils and s11_kept_coils judge the trim over nine coil cases at every
       corner. With the input network of design notes section 2.7 both are met at every
       corner (worst 1 code, and -14.25 dB at typ, design notes 7.9). They were missed
       before it (worst 7 codes and -9.21 dB at fast_cold).
     - model_coils bench rows trim_coils and s11_kept_coils at every corner; ``make lg-window``
       outside CI
   * - R28
     - The replica cascode had -1.66 mV of saturation margin at typ and -151 mV at
       fast_cold, because its drain was M1's gate, and a comment called the triode
       reference units saturated.
     - serious
     - A level-shift loop holds the top of the replica stack one PMOS source-gate voltage
       under vdd (design notes 3.5). The cascode keeps 107 mV at fast_cold and 110 mV
       or more over 30 samples at typ (bias bench, extracted mirror and core). The
       comments say that the units run in triode.
     - bias bench row replica_cascode_margin at every corner, with its 50 mV goal
   * - R29
     - The stage current drifted about 1 % over the supply range, and no row judged it.
     - minor
     - The bias bench prints the larger step of the trimmed current from 1.20 V to 1.08
       or 1.32 V. The leg cascode is 1 um long, and the drift is 0.87 % at slow_hot (bias
       bench, extracted mirror and core, design notes 3.7).
     - bias bench row bias_supply_drift at every corner, with its 1 % goal
   * - R30
     - Over 30 samples at slow_cold the trimmed error reached 4.04 %, against the 5 %
       limit, and only typ was sampled.
     - minor
     - With XPO kept out of triode and both cascodes at one current density, the worst
       of 30 samples at slow_cold is 1.46 % (bias bench, extracted mirror and core).
     - bias bench row bias_mismatch_cold, 30 samples at slow_cold, with its 2.5 % goal
   * - R31
     - The extracted mirror held 306 of the 422 MOS instances of the trim deck, and CI
       took 67 minutes and 209 CPU minutes on a clean clone, 130 minutes on two cores.
     - serious
     - The mirror is drawn with fingers of up to 10 um, the kit's model limit, and its 72
       units stay single devices. Its extracted netlist holds 158 MOS instances. The
       model bench runs the nominal coils, and model_coils the coil cases, so a fault on
       the nominal trim reruns only the former. The detector law deck loads each
       detector with the idle comparator's input capacitance instead of an idle latch.
       CI took 32.9 minutes and 116.7 CPU minutes on a clean clone with 8 cores.
     - CI run times in the design notes (section 1.12)
   * - R32
     - On a fresh machine ``make typical`` stopped at ``import numpy`` in the trim bench,
       because only CI installed the Python packages.
     - minor
     - ``requirements.txt`` lists the packages once. ``make packages`` installs them, and
       every target that runs a bench, a test or the datasheet plots depends on it, as
       does CI.
     - CI on a clean clone with a Python that holds no packages beforehand
   * - R33
     - At ss with best-case passives, 1.08 V and 85 C, with the gate coil 5 % low and Q 8, the
       best code is 10 and 10 of the 24 draws keep code 8, a code error of 2 against the
       row trim_coils (model_coils bench at that crossing). The other crossings run (tt and
       ff with worst-case passives, ff at 1.08 V and 85 C) hold within one code.
     - serious
     - None yet. The case is listed in ``signoff/pending`` as crossing_trim_coils. S11 at the
       kept code is still -15.6 dB there.
     - ``signoff sim benches/crossings.toml model_coils --corner ss_hot_bcs``, outside CI
   * - R34
     - Rb of 10 kohm and the 5.4 pF Cdc slow the gate's bias, so at slow_hot the stage
       current comes within 1 % only 616 ns after the supply ramp (216 ns before). The trim
       bench's held-code references, read 0.4 us after test_en, came 1.7 mV under the
       sweep's readings (reading_error 1.73 mV against 0.2 mV), and the tran bench reads
       its gain at 400 to 500 ns, before the stage has settled at slow_hot (13.33 dB against
       13.48 dB settled).
     - minor
     - The references are read 1.2 us after test_en, where code 7 reads within 9 uV of the
       sweep (typ). The datasheet gives the start-up time. Rb of 3.2 kohm would settle the
       gate three times faster but cost 0.35 to 0.39 dB of noise figure and 0.6 dB of S21
       (noise and sparam benches, schematic), so Rb stays. The tran row passes before the
       stage has settled.
     - trim bench row reading_error at typ, bias_loop bench (settle_ns) at every corner
   * - R35
     - At ff, 85 C and 1.32 V the replica cascode keeps 44.7 mV above saturation, 39.7 mV in
       the worst of 30 samples, under its 50 mV goal (81 mV before), because the 6 um XM2R
       needs less gate-source voltage while the stack is still held one PMOS source-gate
       voltage under vdd. No corner or crossing run holds this case.
     - minor
     - None yet. Listed in ``signoff/pending`` as crossing_cascode_margin. The goal is met
       at every sign-off corner (74 mV or more).
     - ``signoff sim signoff/foslar.toml bias --corner fast_cold --at temp=85 --at vdd=1.32``,
       outside CI
   * - R36
     - At ss with best-case passives and 85 C the trimmed stage current moves 1.055 % from
       its value at 1.20 V, over the 1 % goal of bias_supply_drift (0.993 % before).
     - minor
     - None yet. Listed in ``signoff/pending`` as crossing_supply_drift. The goal is met at
       every sign-off corner (0.95 % or less).
     - ``signoff sim benches/crossings.toml bias --corner ss_hot_bcs``, outside CI
   * - R37
     - The datasheet's first application advice re-centred the gate coil for a pad. With a
       90 fF pad and Lg left at 11.1 nH the best code is 2 at every corner, the trim keeps
       it, and the trimmed S11 is -12.0 dB or better, while the re-centred coil leaves the
       trim 2 to 3 codes off.
     - note
     - The datasheet's application section gives both cases. The bank absorbs a pad of up
       to about 50 fF with the gate coil unchanged, and a re-centred coil needs f_trim
       chosen again.
     - sparam bench with c_pad of 50 and 100 fF, with Lg at 11.1 nH and re-centred
   * - R38
     - The impedance at vbias peaks 5.52 dB above its low-frequency value at fast_cold
       (4.81 dB before), and no row judges it.
     - note
     - None. The stage current's transfer from iref shows no peaking and no overshoot at
       any corner.
     - bias_loop bench, vbias_peaking_db and peaking_db at every corner
   * - R39
     - A pd pulse that spans no rising edge of clk ends no sweep, because pd reaches the
       sequencer only through the test_en synchroniser. With a comparator stand-in that beats
       the level at codes 6 to 8 and reads low for 400 ns after pd falls, a 20 ns pulse
       between edges in code 7, or 1 us of pd with clk stopped, ends with done high, neither
       flag and kept 6 instead of 7 (Icarus, rtl/trim_ctrl.sv). On transistors a 20 ns pulse
       leaves vdet 101 mV low 150 ns after pd falls, 10.3 mV low at 300 ns and 2.1 mV low at
       400 ns, against the 6 mV step to the second neighbour (scratch deck from the wake
       bench with test_en high, -33 dBm at f_trim, code 7, typ, schematic).
     - minor
     - pd now clears the test_en synchroniser asynchronously, so any pulse ends the sweep
       without done. Against the earlier controller both new cases fail with done high and
       kept 7.
     - controller bench, cases of a 20 ns pd pulse between rising edges and of a 1 us pulse
       with clk stopped (logic bench)
   * - R40
     - Xbufck passes the test clock to the comparator whatever pd says, so a clock left
       running in power-down adds its switching current. With clk at 20 MHz and test_en and
       pd high the supply current is 1.62 uA at ff, 1.32 V and 85 C, against the 1 uA limit
       of pd_current and 0.76 uA with clk stopped. It is 0.52 uA at typ and 0.70 uA at
       fast_cold (scratch deck from the pd bench, schematic).
     - minor
     - The strobe is now clk and enable, from a kit and2 cell with the buffer's output
       stage, so a running clock switches nothing inside the macro. The pd bench now runs
       the 20 MHz clock with test_en high, and draws 0.72 uA at ff, 1.32 V and 85 C and
       0.057 uA at typ (schematic).
     - pd bench, pd_current at every corner; ff_hot_high_bcs in the crossing runs, outside
       CI
   * - R41
     - XPDQ in series with XQ lowers the stack by its drop, and with it the replica
       cascode's margin. Against the committed mirror the margin falls from 44.69 to 41.86 mV
       at ff, 1.32 V and 85 C, the crossing of R35 (goal 50 mV), from 74.9 to 72.8 mV at typ
       and from 74.1 to 72.2 mV at fast_cold. The supply drift at ss_hot_bcs rises from
       1.055 to 1.062 %, the crossing of R36 (bias bench, schematic).
     - minor
     - XPDQ is now an NMOS on XQ's drain, gated by pd_b, where its drop leaves Iq and the
       stack as they were. The margin is 44.68 mV at that crossing and 74.90 mV at typ, as
       before the power-down switches (bias bench, schematic).
     - bias bench row replica_cascode_margin at every corner; the crossing runs of R35 and
       R36, outside CI
   * - R42
     - The datasheet gives S11 at 2.45 GHz with pd high of -7.74, -10.25, -9.72 and
       -5.94 dB and S21 of -35.2 to -34.8 dB, while the pd bench reads -2.45, -3.44, -3.28
       and -1.83 dB and -48.9, -50.3, -49.7 and -47.9 dB at typ, slow_hot, slow_cold and
       fast_cold (schematic). A receiver that shares the antenna would plan its match on the
       wrong figures.
     - minor
     - None needed. The datasheet's figures come from the pd bench on the extracted core and
       mirror, as its performance section says, and the figures above from the same bench on
       the schematic. The two views differ by the layout's capacitance.
     - pd bench, pd_s11 printed at every corner
   * - R43
     - With pd low every row must stay as it was, and the power-down switches must add no
       capacitance at the gate. Against the committed design the trimmed S11 moves from
       -15.673 to -15.669 dB at typ, S21 by 0.002 dB and K by 0.002, and slow_cold and
       fast_cold move alike (sparam bench). The trimmed current error moves by 0.04 % at most
       (bias bench, every sign-off corner) and the supply power from 6.750 to 6.753 mW (power
       bench, typ). All runs are schematic.
     - holds
     - None needed. No power-down device touches the gate, and XPDV loads vbias behind Rb.
     - sparam, bias and power benches at every corner
   * - R44
     - The wake time must hold for other orders of supply, pd and iref. With the supply
       ramped over 1 us while pd is high and pd falling 1 us later, the gain is within 0.5 dB
       420 ns after pd falls (430 ns from the operating point, slow_cold). With iref 300 ns
       late it takes 560 ns from pd (typ), and with iref ramped over 500 ns it takes 570 ns
       (slow_cold). Held for 1 ms at ff, 1.32 V and 85 C, pd draws 0.761 uA at 100 us and at
       1 ms, and at typ the current falls from 0.057 to 0.018 uA (scratch decks from the wake
       and pd benches, schematic).
     - holds
     - None needed. The datasheet now says that the wake time counts from the later of pd
       falling and iref arriving.
     - wake bench at every corner; the scratch decks, outside CI
   * - R45
     - With pd low and iref off the level-shift loop keeps the mirror on without a
       reference. After 20 us the macro draws 15 uA at slow_cold with vbias at 0.44 V, and
       with the mirror's pd tied to vss (the planted mirror_ignores_pd) 52 uA at typ with
       vbias at 0.35 V. The stage current is within 1 % 482 ns after iref arrives. That fault
       fails pd_current only through this state, and detector_on_in_pd through the detector's
       86 uA (scratch decks from the pd bench, schematic).
     - note
     - None. The datasheet now says that pd, not iref alone, turns the macro off.
     - scratch pd decks at slow_cold and typ, outside CI; the planted faults of pd_current
   * - R46
     - A one-clock drop of test_en across either of the last two edges before done still
       raised done for a clock and loaded kept from the aborted sweep (14 instead of 7). After
       a finished sweep a one-clock drop brought done back for up to 1.5 clocks, because the
       flags were gated by the raw test_en and cleared by its synchronised copy, and a drop
       mid-sweep put the sweep code back on the bank for a clock.
     - serious
     - test_en low, like pd high, clears the test-mode synchroniser at once, only its rise
       passes the two flops, and the bank and the flags follow the synchronised copy alone.
       The logic bench gained the bank following only the synchronised test_en mid-sweep, a
       start in the last clocks before done and runs of one code (12 failures on the earlier
       RTL, all in the test_en drops), and the datasheet's procedure gained the controller's
       outputs around a sweep.
     - logic bench, the one-clock test_en drops at code 8 and across each edge from code 15
       to done, the starts before done and the runs of one code
   * - R47
     - The detector was not square law. Md sat 47 mV over threshold with about 95 mV of tone
       on its gate, and the rise followed an exponent of 2.2 at 50 mV on ld and 1.3 at
       150 mV, which the model's fit hid.
     - serious
     - Md near 0.1 V over threshold with about 70 % of the tone on its gate, a cascoded
       diode bias, and the replica fed to the mirror input (design notes, section 4.19). The
       exponent is 1.85 to 1.95 at the four corners.
     - detector bench, exponent at every corner (goal 1.8 to 2.2)
   * - R48
     - The model clipped the detector's amplitude at the largest amplitude of its block run
       without a word. With the tone 3 dB high at fast_cold every code read the same and the
       search kept codes 0 to 14.
     - serious
     - The model reads the measured law from 0 to 199 mV and stops with an error above it.
       The model bench prints tone_margin, the search's code error with the tone 3 dB below
       and above its level.
     - model bench, tone_margin at every corner (goal 1 code)
   * - R49
     - The latch's kick at each rising clock edge, about 17 mV of common mode, recovered on
       level_f through 5 ns and on vdet through 20 ns. At the next strobe vdet still held
       4.3 mV of it and the level 0.4 mV, and the held decisions of the four highest codes
       flipped 2.92 to 2.95 mV above the mean of vdet (trim bench deck, typ, extracted core).
     - serious
     - Copies of the input pair, with source and drain shorted and swung against the pair's
       tail at each clock edge, cancel most of the charge that the pair's gates take from
       the inputs. The comparator bench prints what is left at the next strobe
       (kick_offset_mv, 0.010 to 0.022 mV). XClev grew to 710 fF to match vdet's wire, and
       the trim bench prints decision_offset_mv, the level at which each of the four highest
       codes' held decision flips less its mean reading.
     - trim bench, decision_offset at typ (goal 0.1 mV), with the half-step and fine-tolerance
       reruns of the highest code
   * - R50
     - With the square-law detector the tester's search kept a code two steps off in 2 of 9
       coil cases at slow_cold and fast_cold, because it stopped on a coarse step whose level
       fell between the top readings.
     - serious
     - After any coarse sweep that is not wide the search steps back and goes on in fine
       steps, in the model's search and in the datasheet's procedure.
     - model_coils bench, trim_coils at every corner
   * - R51
     - The model draws comparator noise alone. The detector's larger noise, mostly XRg's, makes
       some draws keep a code over one step off with the gate coil 5 % low at Q 8.
     - minor
     - The datasheet and README say so.
     - none
