# iresclk datasheet

iresclk is a 7.0 GHz injection-locked quadrature LC clock generator on the IHP SG13G2 kit for a
four-lane, 28 Gb/s quarter-rate receiver: it takes the incoming 7.0 GHz clock and drives the
four clock wires I+, I-, Q+, Q- (1.2 mm of TopMetal2 past the lanes, part of the two tanks).
Every analog leaf is a transistor schematic (`analog/`), the control logic is synthesisable
SystemVerilog (`rtl/`), the closed loop runs on transistors in ngspice with the logic under
d_cosim, and a phase-domain model (`model/`) gives noise and jitter. The capacitor bank
cap_bank is drawn (layout/cap_bank.py: DRC clean, LVS matched), and every bench that holds
the bank simulates its capacitance-only extraction. The logic is routed by the kit's stock
OpenROAD flow (flow/run.py) and judged on its routed netlist, parasitics and GDS.

Every figure names the run that made it and whether it comes from the **model**, the
**schematic**, the schematic with the bank **extracted** (schematic; cap_bank extracted), or
the **routed logic**. Rows not met or not built are in
`signoff/pending` and shown here as such.

## Operating conditions

| | |
|---|---|
| supply | 1.2 V (1.14 to 1.26 V) |
| temperature | -40 to 125 °C |
| corners (signoff) | tt: tt, 1.2 V, 27 °C; slow: ss, 1.14 V, 125 °C, res/cap/hbt wcs, wires x1.1; fast: ff, 1.26 V, -40 °C, res/cap/hbt bcs, wires x0.9 |
| incoming clock | 7.0 GHz differential, 250 mV peak a side about 0.8 V, 50 ohm a side, 25 ps 20-80 % edges; AC-coupled into the injection pair |
| comparison rate | 218.75 MHz (7.0 GHz / 32); logic clock clk_ctl 109.375 MHz |
| loads | per wire: a ladder of 1.2 mm TopMetal2 with four 25 fF lane loads (clk_wire) |
| supply network (every closed-loop run) | three pins: vdd (tanks' centre taps, DACs, bias, peak detectors, monitor), vddd (both divider chains, the Q dummy chain input, the detector, the phase sampler, both comparators; through a kit rsil strap of 2.0 ohm at tt the logic's own rail vddl, which carries the logic's cells: in the bench its output cells and its current's load model), vss. Each supply pin behind one bond wire of 0.15 ohm and 1 nH, vss behind two in parallel, from ideal sources at the package's far side; no ideal source on an IP pin. The IP's own decoupling: kit MIM (cap_cmim) on vdd, 40 pF direct and 120 pF behind a kit rsil of 3.3 ohm, on vddd 40 pF direct and 60 pF behind 5.4 ohm (the resistors damp the bond loops' resonances near 325 and 410 MHz); on vddl a kit thin-oxide NMOS capacitor of 400 pF at tt (31,200 um2 of gate) |
| the logic's supply current (every closed-loop run) | the logic runs as RTL under d_cosim, which draws nothing; the deck draws its current from vddl to vss by a load model (benches/loop.py, LOGIC_CURRENT): the routed logic's current over one clk_ctl cycle in the locked state, from its gate-level run (flow/logic_current_tt.csv, written by flow/logic_current.py from the flow's run of 0768c52: mean 2.553 mA, two spikes of about 10 pC a cycle at the clock's edges, peak 142.5 mA; 5.03 mA at 218.75 MHz, 4.95 mA at 437.5 MHz), repeated every clk_ctl period from the clk_ctl edge that enables injection. **An estimate.** It leaves out: glitches (the gate-level run is zero-delay), each transition's real current shape (a rectangle over its transition time), arrivals earlier than the latest path, the cycle-to-cycle changes of the locked state (one mean cycle), the logic's own decoupling and its supply grid's resistance, its current before that edge (reset and the free-running start), and the corners (the file is typical; at slow and fast each charge is scaled by the supply, C V, and the timing kept). Rows below 0.1 of the mean current are drawn as their mean (the cycle's harmonics within 0.023 mA of the file's). Its power is left out of the power row (it is the row logic_power's) |
| closed-loop start | bank preset one code off (-1 and +1) the code band search picks by rtl/dlf_bank.sv's rule (the highest code still above 7.0 GHz, from free-running runs with the incoming clock absent), amplitude code as the amplitude loop settles, starting phase error 117 to 122 degrees (at least 90 asked) |

## Ports

See [blocks.md](blocks.md) for every block's ports. The top level `iresclk_analog`
(`analog/iresclk_top.spice`: `vdd vddd vss ref_p ref_n i_p i_n q_p q_n ...`) and the logic
`iresclk_ctrl` (`rtl/iresclk_ctrl.sv`) meet at the code nets: `bias_en`, `amp_code[5:0]`,
`bank_code[4:0]`, `inj_code[5:0]`, `inj_en`, `qmon_code[5:0]`, `qmon_swap`, `qmon_en`, and the
detector and comparator outputs `bb_early`, `bb_late`, `pk_high`, `qmon_high`, `ref_tick`,
the phase sampler's Gray code `osc_ph0 osc_ph1` (the logic's `osc_ph[1:0]`), with the logic
clock `clk_ctl`; `vddl` is the logic's supply rail, which the analog top level feeds from
vddd and decouples. Reset values start the oscillator: bias_en 1, amp_code 28,
bank_code 16, inj_code 32, inj_en 0.

## Results by row of the iresclk specification (section Checks)

The sign-off run: 2026-12-19, `time bash .ci/run` in a fresh clone of commit 866f7af
(`signoff run signoff/iresclk.toml`, SIGNOFF OPEN; 26 minutes on 8 cores, 158 core-minutes).
Worst figure of the runs at each corner (how many runs in brackets); generated by
`python3 benches/readme_table.py` from the run's values.csv and report.json, as the README's.
Against the CI run of 2eda9bd before it, only lor_flag moved (10 to 12 cycles, with the model's
parameter files generated again on the drawn bank) and the flow rows and the goal are new.

| row | figure: worst at tt / slow / fast (runs) | limit | status | source |
|---|---|---|---|---|
| bank_low_spare | 13 / 22 / 3 codes | at least 1 codes | met | schematic; cap_bank extracted |
| bank_high_spare | 9 / 1 / 18 codes | at least 1 codes | met | schematic; cap_bank extracted |
| bank_step | 0.3762 / 0.5063 / 0.2856  | at most 1.0  | met | schematic; cap_bank extracted |
| lock_time | 4 (2) / 3 (2) / 2 (2) cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_flag_time | 29 (2) / 29 (2) / 28 (2) cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_time_typical | 4 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_flag_time_typical | 29 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| quadrature_error | 5.684 (10) / 6.305 (10) / 4.569 (10) deg | at most 4 deg | **unmet** (pending) | schematic; cap_bank extracted |
| monitor_accuracy | 0.8182 (25) / 0.8182 (25) / 0.8182 (25) deg | at most 1.5 deg | met | schematic |
| added_jitter | 0.007863 / 0.0139 / 0.0102 ps | at most 1.5 ps | met | model (estimate from device noise), fed by block runs on the schematic; cap_bank extracted |
| model_agreement | 5.244 / 4.427 / 5.993 % | at most 20 % | met | model against the schematic's whole transistor deck; cap_bank extracted |
| spur | -78.26 (2) / -82.47 (2) / -84.1 (2) dBc | at most -40 dBc | met | schematic; cap_bank extracted |
| spur_stretch | -78.26 (2) / -82.47 (2) / -84.1 (2) dBc | at most -45 dBc | met (stretch) | schematic; cap_bank extracted |
| power | 19.48 (2) / - / - mW | at most 32 mW | met | schematic; cap_bank extracted |
| coupling_ratio | 0.366 / 0.3719 / 0.3636  | at least 0.1 and at most 0.4  | met | schematic; cap_bank extracted |
| stable_mode | 0 / 0 / 0 starts | at most 0 starts | met | schematic; cap_bank extracted |
| startup | 0 / 0 / 0 starts | at most 0 starts | met | schematic; cap_bank extracted |
| wire_req | 0.7622 / 0.7622 / 0.7622 % | at most 5 % | met | schematic; cap_bank extracted |
| wire_ceq | 2.456e-06 / 1.865e-05 / 3.355e-07 % | at most 5 % | met | schematic; cap_bank extracted |
| tank_q | 0.03226 / 0.07261 / 0.01822 % | at most 10 % | met | schematic; cap_bank extracted |
| coil_q | 10 / - / -  | at least 9.5 and at most 10.5  | met | schematic; cap_bank extracted |
| logic_failures | 2 / - / -  | at most 0  | **unmet** (pending) | RTL in Icarus around the model's plant |
| lor_flag | 12 / - / - cycles | at most 16 cycles | met | RTL in Icarus around the model's plant |
| lor_gate | 10 / - / - cycles | at most 16 cycles | met | RTL in Icarus around the model's plant |
| lor_codes_held | 0 / - / -  | at most 0  | met | RTL in Icarus around the model's plant |
| band_search_failure | 1 / - / -  | at least 1  | met | RTL in Icarus around the model's plant |
| reset_unknowns | 0 / - / -  | at most 0  | met | RTL in Icarus (reset test) |
| flow_setup | 1.624 / - / - ns | at least 0 ns | met | routed logic (OpenROAD flow), OpenSTA at the kit's slow and fast Liberty |
| flow_hold | 0.0697 / - / - ns | at least 0 ns | met | routed logic (OpenROAD flow), OpenSTA at the kit's slow and fast Liberty |
| flow_route | 0 / - / -  | at most 0  | met | routed logic (OpenROAD flow), the detailed router's count |
| flow_drc | 0 / - / -  | at most 0  | met | routed logic's GDS, the kit's KLayout DRC deck |
| flow_lvs | 0 / - / -  | at most 0  | met | routed logic's GDS against its netlist, the kit's KLayout LVS deck |
| logic_power | 2.615 / - / - mW | no limit mW | printed (stretch) | routed logic (OpenROAD flow), OpenSTA at typical, activity of the logic bench's cold start on the routed netlist |
| goal total_power_mw | 22.1 = 19.48 (spec.power) + 2.615 (spec.logic_power) at tt | at most 32 mW | met | the rows it sums |

Goal total_power_mw (power + logic_power at tt, at most 32 mW): 22.096 mW in signoff's goals
check, met (section Power).

Notes on the rows:
- lock_flag_time: rtl/lock_det.sv flags lock no earlier than 28 comparison cycles after
  enable (so that a beat seen in the first samples can block it, docs/attempts/logic_failures/);
  the flag comes at 28 or 29, 1 to 2 cycles inside the limit.
- quadrature_error (unmet): 10 mismatch samples a corner, at plus and minus half a bank step
  of residual detuning; floor analysis, three attempts and a fourth look in
  docs/attempts/quadrature_error/.
  The lock runs' own locked quadrature error at the far lane taps, a full bank step off the
  free-running code, is 3.0 to 10.9 degrees (docs/results/lock.md).
- monitor_accuracy: 5 mismatch samples at each of qerr -6, -3, 0, 3, 6 degrees and each
  corner, searched by rtl/qmon_ctrl.sv under d_cosim.
- added_jitter is an estimate from device noise (the ISF from charge kicks and .noise at the
  cycle's bias points), not a transient's jitter: ngspice's devices are silent in transient.
- logic rows: the RTL in Icarus (cocotb) around the model's plant with the tt parameters;
  logic_failures (unmet) is the case with the clock 15 % beyond the lock edge, where the
  flag rises for 30 and 38 comparison cycles before lol drops it (analysis, three attempts
  and a fourth look in docs/attempts/logic_failures/).
- flow rows: the routed logic (section The logic routed); slack over both of the kit's
  Liberty corners, so one column; drc_errors leaves out the kit's 8 global density minimums,
  which judge a filled chip (printed by the bench as drc_global_density = 8).

## Rows before and after the drawn bank

Every row again with the drawn bank's extraction in place of its schematic and the coil
re-centred for it (1.761 to 1.7125 nH, analog/coil.spice): *before* is the CI run of
1185aa7 (schematic bank with its wire estimates), *after* the CI run of f6cac44 (both
2026-12-19, fresh clones, `time bash .ci/run`). Worst figure at each corner; generated by
`python3 benches/row_changes.py OLD/values.csv NEW/values.csv`. Every row that was met is
still met; quadrature_error, unmet before, moved both ways (its half-step detuning follows
the bank step at each corner: 31.94 to 32.59 MHz at tt, 35.47 to 35.92 at slow, 22.55 to 23.06 at
fast in the run's samples). monitor_accuracy, wire_req, wire_ceq and coil_q do not hold the
bank or the coil's inductance in their figure and did not move; lock_flag_time did not move.

| row | corner | before | after | moved |
|---|---|---|---|---|
| bank_low_spare | tt | 12 | 13 | yes |
| bank_low_spare | slow | 21 | 22 | yes |
| bank_low_spare | fast | 2 | 3 | yes |
| bank_high_spare | tt | 10 | 9 | yes |
| bank_high_spare | slow | 3 | 1 | yes |
| bank_high_spare | fast | 19 | 18 | yes |
| bank_step | tt | 0.3469 | 0.3762 | yes |
| bank_step | slow | 0.4683 | 0.5063 | yes |
| bank_step | fast | 0.2556 | 0.2856 | yes |
| lock_time | tt | 3 | 4 | yes |
| lock_time | slow | 3 | 3 | no |
| lock_time | fast | 2 | 2 | no |
| lock_flag_time | tt | 29 | 29 | no |
| lock_flag_time | slow | 29 | 29 | no |
| lock_flag_time | fast | 28 | 28 | no |
| lock_time_typical | tt | 3 | 4 | yes |
| lock_flag_time_typical | tt | 29 | 29 | no |
| quadrature_error | tt | 5.018 | 5.684 | yes |
| quadrature_error | slow | 5.707 | 6.305 | yes |
| quadrature_error | fast | 5.615 | 4.569 | yes |
| monitor_accuracy | tt | 0.8182 | 0.8182 | no |
| monitor_accuracy | slow | 0.8182 | 0.8182 | no |
| monitor_accuracy | fast | 0.8182 | 0.8182 | no |
| added_jitter | tt | 0.007986 | 0.007863 | yes |
| added_jitter | slow | 0.01561 | 0.0139 | yes |
| added_jitter | fast | 0.005798 | 0.0102 | yes |
| model_agreement | tt | 5.315 | 5.244 | yes |
| model_agreement | slow | 4.676 | 4.427 | yes |
| model_agreement | fast | 9.652 | 5.993 | yes |
| spur | tt | -78.17 | -78.26 | yes |
| spur | slow | -82.64 | -82.47 | yes |
| spur | fast | -83.39 | -84.1 | yes |
| spur_stretch | tt | -78.17 | -78.26 | yes |
| spur_stretch | slow | -82.64 | -82.47 | yes |
| spur_stretch | fast | -83.39 | -84.1 | yes |
| power | tt | 19.26 | 19.48 | yes |
| coupling_ratio | tt | 0.3656 | 0.366 | yes |
| coupling_ratio | slow | 0.3715 | 0.3719 | yes |
| coupling_ratio | fast | 0.3638 | 0.3636 | yes |
| stable_mode | tt | 0 | 0 | no |
| stable_mode | slow | 0 | 0 | no |
| stable_mode | fast | 0 | 0 | no |
| startup | tt | 0 | 0 | no |
| startup | slow | 0 | 0 | no |
| startup | fast | 0 | 0 | no |
| wire_req | tt | 0.7622 | 0.7622 | no |
| wire_req | slow | 0.7622 | 0.7622 | no |
| wire_req | fast | 0.7622 | 0.7622 | no |
| wire_ceq | tt | 2.456e-06 | 2.456e-06 | no |
| wire_ceq | slow | 1.865e-05 | 1.865e-05 | no |
| wire_ceq | fast | 3.355e-07 | 3.355e-07 | no |
| tank_q | tt | 0.03065 | 0.03226 | yes |
| tank_q | slow | 0.06951 | 0.07261 | yes |
| tank_q | fast | 0.01729 | 0.01822 | yes |
| coil_q | tt | 10 | 10 | no |
| logic_failures | tt | 2 | 2 | no |
| lor_flag | tt | 10 | 10 | no |
| lor_gate | tt | 10 | 10 | no |
| lor_codes_held | tt | 0 | 0 | no |
| band_search_failure | tt | 1 | 1 | no |
| reset_unknowns | tt | 0 | 0 | no |

## Lock runs (the sign-off run; schematic, cap_bank extracted)

From the lock runs of the sign-off run of 866f7af; the CI runs of f6cac44 and 2eda9bd gave the
same figures.

| corner | preset | band-search code | preset code | amplitude code | start error (deg) | cycles to lock | cycles to flag | spur (dBc) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -1 | 13 | 12 | 30 | 120.2 | 2 | 28 | -78.3 | 19.48 |
| tt | +1 | 13 | 14 | 30 | 119.8 | 4 | 29 | -78.4 | 19.48 |
| slow | -1 | 5 | 4 | 57 | 118.4 | 2 | 28 | -83.2 | 21.09 |
| slow | +1 | 5 | 6 | 57 | 117.4 | 3 | 29 | -82.5 | 21.09 |
| fast | -1 | 22 | 21 | 15 | 122.3 | 2 | 28 | -84.1 | 19.87 |
| fast | +1 | 22 | 23 | 15 | 121.7 | 2 | 28 | -84.1 | 19.87 |

## Block figures (block benches; schematic, cap_bank extracted where the bench holds the bank)

Each figure names the run that made it and whether it is of the **schematic** (transistor
netlists of `analog/`, IHP SG13G2 models in ngspice), of the schematic with the drawn bank's
extraction in its place (**schematic, cap_bank extracted**), or of the **model**; the rows'
own figures are those of the sign-off run above. Tanks and bank and The drawn bank come from
the sign-off run. The sections from Oscillator on are of the present design (the extracted
bank, the coil at 1.7125 nH, amplitude codes 30 / 57 / 15 and quadrature's bank codes 13 / 5 /
23 at tt / slow / fast): block benches run again on 2026-12-19 outside signoff (each corner's
models from benches/spice.py, the leaves from analog/ with build/layout/cap_bank_pex.spice,
the extraction that CI simulated; the benches of commit bbfd212; one run folder a run under
/work/runs/data/), and the osc and model benches' figures read from the CI run of 2eda9bd
(2026-12-19, `time bash .ci/run` in a fresh clone, whose values.csv is that of the sign-off
run above; run folders kept in /work/runs/ci-2eda9bd-signoff/iresclk/spec/). Where a figure
moved by more than 2 % from its development run before (schematic bank with its wire
estimates, coil at 1.761 nH), that figure stands beside it in brackets. Costs are user + sys.

### Tanks and bank (benches/bank.py; docs/results/bank.md)

From the bank bench of the sign-off run (schematic, cap_bank extracted; run folders
build/signoff/iresclk/spec/bank/CORNER of the f6cac44 clone; the CI runs of 2eda9bd and
866f7af gave the same row figures):

| figure | tt | slow | fast |
|---|---|---|---|
| amplitude code the amplitude loop settles to (bank code 16) | 30 | 57 | 15 |
| free-running frequency, code 0 / 31 | 7.432 / 6.550 GHz | 7.184 / 6.276 GHz | 7.665 / 6.808 GHz |
| largest in-band step | 34.03 MHz | 38.47 MHz | 30.46 MHz |
| smallest half injection lock range (inj_code 32) at the in-band codes | 90.5 MHz | 76.0 MHz | 106.7 MHz |

The bank's unit is a 2.33 um kit MIM square (8.5 fF); each switch has three fingers so that
the p and n sides carry the same capacitance (|Cp - Cn| under 0.1 aF at every code on the
schematic; on the drawn bank's first extraction 0.47 fF at code 0, from the code lines' vias
on the p side, not measured again on the present drawing).

### The drawn bank (signoff/cap_bank.toml; docs/results/bank_layout.md)

`layout/cap_bank.py` (gdstk), 39.96 x 126.53 um (5056 um2): one column of 31 unit rows in a
nested common-centroid order, the two sides mirrored, a ring of dummy units. In the same CI
run, `signoff run signoff/cap_bank.toml` ended SIGNOFF PASS: zero DRC errors in the kit's
KLayout deck, LVS matched (43 devices, 9 ports), and on the capacitance-only extraction
(differential capacitance at 7.0 GHz, benches/bank_cap.sp):

| figure (extracted) | tt | slow | fast |
|---|---|---|---|
| at code 0 / code 31 | 64.31 / 142.94 fF | 67.42 / 155.48 fF | 61.18 / 130.34 fF |
| mean step (smallest / largest) | 2.537 (2.058 / 3.025) fF | 2.841 (2.327 / 3.342) fF | 2.231 (1.793 / 2.699) fF |
| bank_dnl (at most 0.5) | 0.193 LSB | 0.181 LSB | 0.210 LSB |

The schematic with its old wire estimates gave 53.87 / 134.42 fF and 2.598 fF a step at tt:
the drawn wiring adds about 10 fF at code 0 (mostly the switch nodes' and p's and n's
capacitance to the substrate) and the coil was re-centred for it
(docs/failures/cap_bank-layout-wiring-moved-band.md). The extraction holds no wire
resistance; the series wiring of a unit is estimated at about 12 ohm in the layout script,
and the bank's Q on the drawn wiring is not measured.

### Oscillator (benches/blocks/qosc_tb.py, benches/osc.py)

Schematic, cap_bank extracted, at the amplitude code in use (the amplitude loop's at bank
code 16). qosc_tb: `QOSC_RUN_DIR=/work/runs/data/qosc_CORNER python3 benches/blocks/qosc_tb.py
--corner CORNER --code 30|57|15 --bank 16` (one 20 ns start-up, injection gated, the tanks'
other loads on), 2026-12-19, commit bbfd212, run folders /work/runs/data/qosc_tt, qosc_slow,
qosc_fast, 0.4 core-minutes each. Coupling ratio and start-ups: the osc bench of the CI run of
2eda9bd (run folders /work/runs/ci-2eda9bd-signoff/iresclk/spec/osc/CORNER). The figure before
in brackets where it moved by more than 2 %; results page "Oscillator, injection path and
quadrature: results", section "On the present design".

| figure | tt | slow | fast |
|---|---|---|---|
| amplitude code in use | 30 (28) | 57 (55) | 15 |
| coupling ratio at the code in use (osc bench) | 0.3660 | 0.3719 | 0.3636 |
| qosc supply + tail_dac at the code in use, with the tanks' other loads (qosc_tb) | 6.295 + 0.237 mA | 9.717 + 0.370 mA | 4.245 + 0.170 mA |
| tank amplitude at the code in use, peak differential, with the tanks' other loads (qosc_tb) | 0.956 V | 0.986 V | 0.894 V |
| the same two without them (the osc bench's coupling-ratio run: the condition of the figures before) | 6.310 + 0.237 mA (5.96 + 0.23), 1.000 V (0.976) | 9.735 + 0.369 mA (9.45 + 0.36), 1.029 V | 4.267 + 0.170 mA, 0.945 V (0.966) |
| start-ups at the reset codes (amplitude 28, bank 16): wrong mode / failed (osc bench) | 0 / 0 of 8 | 0 / 0 of 8 | 0 / 0 of 8 |

### Injection path (benches/blocks/inj_tb.py)

The incoming clock is AC-coupled into `inj_pair` (kit MIM, gates biased from vdd through
rhigh), so that `inj_dac`'s legs stay saturated; `inj_en` low grounds the gates' bias and
shorts them. An identical pair, gated and with no tail current, sits on the Q tank.
Schematic, cap_bank extracted: `SIGNOFF_DIR=/work/runs/data/inj_CORNER python3
benches/blocks/inj_tb.py --corner CORNER`, 2026-12-19, commit bbfd212, run folders
/work/runs/data/inj_CORNER, 0.16 to 0.17 core-minutes each.

| figure | tt | slow | fast |
|---|---|---|---|
| DAC current, code 16 / 32 / 63 | 0.407 / 0.800 / 1.535 mA | 0.394 / 0.775 / 1.484 mA | 0.454 / 0.891 / 1.709 mA |
| first harmonic of the injected differential current, code 32 | 1.068 mA | 1.016 mA | 1.181 mA |
| **residual injection at 7 GHz with inj_en low, as % of code 32's** (at most 2 % asked) | **1.078 %** | **1.655 %** | **0.756 %** |
| I tank less Q tank differential capacitance while injecting, the Q dummy buffer loaded as in the top level | +0.49 fF | +0.42 fF | +0.58 fF |

Nothing of the injection path holds the bank or the coil: every figure is that of before.
The last row is from the bench's load deck with one line added, the Q tank's dummy chain
buffer loaded by a cml_div2 as analog/iresclk_top.spice loads it (`ngspice -b load.sp` in
/work/runs/data/inj_CORNER_qdum_loaded). The bench's own deck leaves that buffer open while
its I buffer drives the chain's divider, and gives +0.02 / -0.03 / +0.11 fF (results page
"Oscillator, injection path and quadrature: results", section "On the present design").

### Divider chains (benches/blocks/div_tb.py)

Schematic (the chains hold no bank): `python3 benches/blocks/div_tb.py --corners CORNER --only
chain,margin --workdir /work/runs/data/div_CORNER`, 2026-12-19, commit bbfd212, run folders
/work/runs/data/div_CORNER, 8.5 / 8.5 / 8.7 core-minutes (the buffer, divider and range parts
not run again). The target is 1.1 times code 0's free-running frequency from the bank bench
of the CI run of 2eda9bd (schematic, cap_bank extracted); results page "Divider chains:
margin, counts, current", section "On the present design".

| figure | tt | slow | fast |
|---|---|---|---|
| 1.1 x the highest code's free-running frequency (target) | 8.175 GHz | 7.902 GHz | 8.431 GHz |
| both chains count right (fb, ref /32, clk_ctl /64, ref_tick /256) at | 8.3 GHz | 8.0 GHz | 8.6 GHz |
| oscillator chain counts right at 6.0 GHz | yes | yes | yes |
| chain current at 7.0 GHz, oscillator / reference chain | 2.777 / 2.754 mA | 2.328 / 2.303 mA | 3.198 / 3.176 mA |

With the phase sampler's taps in every cml_div2 (commit f922e5a, `python3
benches/blocks/div_tb.py --corners CORNER --only margin`, docs/results/div.md): both chains
still count right at the margin points above and at 6.0 GHz; the taps add 0.116 / 0.149 /
0.170 mA a chain at the margin point (slow / tt / fast) and 0.165 mA at tt at 7.0 GHz.

### Phase sampler (benches/blocks/div_tb.py, part phase; docs/results/phase_sampler.md)

The oscillator's phase against the incoming clock for the lock detector, as the 2-bit Gray
code `osc_ph[1:0]`, half an oscillator cycle a step, one new code a clk_ctl cycle. Taps on
both latches of the oscillator chain's cml_div2 (a small NMOS pair each, from the chain's own
bias, rppd loads, a MIM capacitor that holds the samplers' kick-back) feed two sa_cmp clocked
on ref's falling edge through a kit inverter (half a comparison period from the edges that
bbpfd compares); two kit sg13g2_dfrbpq_1 retime them on clk_ctl's rising edge (the
synchroniser's first stage; iresclk_ctrl's input register is the second). The same taps sit
in the reference chain's divider (the same leaf), with two more sa_cmp on a kit inverter from
fb as the dummy, so that fb and ref carry the same loads. Schematic, block bench of commit
f922e5a (`python3 benches/blocks/div_tb.py --corners CORNER --only phase`, 2026-12-20): both
whole chains at 7.0 GHz with the tank stand-in's phase held, walked up 4.33 states, held,
walked down 1.67 states, held.

| figure | tt | slow | fast |
|---|---|---|---|
| code steps in the up walk (+1 / -1 / jumps of 2) | 4 / 0 / 0 | 4 / 0 / 0 | 4 / 0 / 0 |
| code steps in the down walk (-1 / +1 / jumps of 2) | 2 / 0 / 0 | 1 / 0 / 0 | 1 / 0 / 0 |
| span in each of the three holds (states) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| chains count right with the sampler (fb, clk_ctl, ref, ref_tick) | yes | yes | yes |
| samplers, inverters and flops, current | 0.0736 mA | 0.0693 mA | 0.0825 mA |
| sampler decision after ref's falling edge (mean) | 354 ps | 576 ps | 276 ps |
| highest tap voltage (kit rating 1.6 V) | 1.261 V | 1.145 V | 1.387 V |

In the closed loop the code held one value from the flag on at every corner (the lock runs
below print it). Not run: mismatch, the chains in other starting states (which move the
sampling edge against clk_ctl), an extraction of the taps and samplers.

### Quadrature monitor (benches/blocks/qmon_tb.py)

| figure | tt | slow | fast |
|---|---|---|---|
| gain after the swap (DAC codes a degree; design constant 1.32) | 1.314 | 1.356 | 1.324 |
| offset before the swap, swap 0 / swap 1 (degrees) | -1.30 / -1.18 | +3.74 / +3.98 | -2.58 / -2.69 |
| offset after the swap (degrees) | -0.071 | -0.072 | +0.045 |
| DAC step at the summing node | 1.010 mV | 0.999 mV | 0.964 mV |

Schematic: the monitor's blocks hold no bank and no coil (tank stand-ins drive its buffers).
The tt column was run again on the present leaves (`python3 benches/blocks/qmon_tb.py
--corner tt --workdir /work/runs/data/qmon_tt`, 2026-12-19, commit bbfd212, 0.29
core-minutes) and gave every figure above to its last digit; slow and fast were not run
again and stand from the development runs (results page "Quadrature monitor: blocks, search
and bench", section "Gain and offset before and after the swap").
`qmon_dac` takes its own reference through its own kit inverters (not the logic's output
levels); the mixer's LO and RF are AC-coupled onto their own gate bias, and its summing node
sits inside the comparator's range at every corner (0.58 to 0.64 V). A reading is
(reading - 62) / 2.64 degrees.

### Phase-domain model (benches/model_bench.py)

Figures of the **model**, fed by block runs on the schematic with cap_bank extracted at each
corner: the model bench of the CI run of 2eda9bd (`python3 benches/model_bench.py` under
signoff, 2026-12-19; run folders /work/runs/ci-2eda9bd-signoff/iresclk/spec/model/CORNER,
read from their logs, not run again); results page "Phase-domain model: runs and figures",
section "On the present design". Lock range (Adler's equation fitted to the locked
oscillator's response to a step of the incoming clock) 158.6 / 195.5 / 150.7 MHz;
free-running L(1 MHz) -112.5 / -104.4 / -105.0 dBc/Hz (fast -112.8 before; estimate from
device noise, the model's least certain figure); the locking corner at one bank step of
detuning (31.6 / 31.1 / 28.5 MHz) 72.7 / 92.7 (89.7 before) / 69.8 MHz.
The model's block runs hold the amplitude code at 40, not at the code the loop settles to
(30 / 57 / 15); the compare bench runs the whole deck at the same code, so the row
model_agreement compares like with like, but the model's amplitude-dependent parameters
(ISF, lock range) are those of a larger tank swing than in use at tt and fast.

## Power

Over the locked tail of the lock bench's runs (both supply pins, the bond wires' loss
included; **schematic, cap_bank extracted**, the sign-off run): 19.48 mW at tt (21.09 at
slow, 19.87 at fast; 19.26 / 20.76 / 19.58 before the drawn bank, at amplitude codes 29 / 55
/ 14 against 30 / 57 / 15 now). From the block benches at tt: the two divider chains about
6.6 mW (5.53 mA at 7.0 GHz, div_tb), the oscillator core and tail DAC about 7.9 mW at the
code in use (6.310 + 0.237 mA, qosc_tb, cap_bank extracted), the injection DAC at code 32
about 1.0 mW, the monitor, idle, about 0.22 mW; the remaining 3.8 mW or so (bias, peak
detectors, the chains' and monitor's buffers, the Q dummy's divider, detector, comparators,
logic output cells, bond-wire loss) is the difference, not measured block by block.

The logic (routed, section The logic routed below): 2.615 mW at typical (flow/run.py,
OpenSTA at the kit's typical Liberty with the activity of the logic bench's cold start on the
routed netlist). The lock bench's deck runs the logic as RTL under d_cosim, which draws no
current, so the two do not overlap. The whole IP at typical, the goal total_power_mw: 19.48 +
2.615 = **22.10 mW** (signoff's goals check in the CI run of 866f7af: 22.096; at most
32 mW), met.

## The logic routed (flow/run.py; docs/results/flow.md)

`iresclk_ctrl` through the kit's stock OpenROAD flow by one script (`make flow`; the signoff
bench `flow`), judged on the **routed logic**: 1,701 cells on 279.75 x 279.75 um, 222
flip-flops, one clock (clk_ctl, 109.375 MHz). Setup slack +1.624 ns (worst at slow, the
reset input's 2 ns bound; +4.88 ns in the clock's own group, of the 9.14 ns period), hold slack
+0.070 ns (worst at fast), both over every path group with a 5 % derate on cells and nets at
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, on the flow's OpenRCX
parasitics (nominal rules only); the router leaves 0 violations; the kit's KLayout DRC deck,
every table, finds 0 errors beyond its 8 global density minimums, which judge a filled chip
and are printed apart; the kit's KLayout LVS matches the GDS to the routed netlist; power
2.615 mW at typical (the bench flow in the CI run of 866f7af). The same cold-start case on
the routed netlist (the kit's cell models,
zero delay) passes every check that it passes on the RTL.

## Device stress (benches/blocks/stress_tb.py)

Ratings: |Vgs|, |Vgd| at most 1.65 V (SG13G2 Process Specification, Rev. 1.2, section 2.1);
|Vds| at most 1.5 V (the kit's low-voltage MOS model parameters). Locked at 7.0 GHz
(injection code 32), schematic, cap_bank extracted, the coil at 1.7125 nH, at quadrature's
bank code in use (13 / 5 / 23 at tt / slow / fast): `SIGNOFF_DIR=/work/runs/data/stress_CORNER
python3 benches/blocks/stress_tb.py --corner CORNER --bank B --codes ...`, 2026-12-19, commit
bbfd212, run folders /work/runs/data/stress_fast, stress_tt, stress_slow, 0.43 / 0.30 / 0.15
core-minutes. In brackets the figure before (schematic bank, coil at 1.761 nH) where it moved
by more than 2 % or changed its verdict; results page "Oscillator, injection path and
quadrature: results", section "On the present design", subsection "Device stress".

| corner, amplitude code | largest Vds | largest Vgs | largest Vgd |
|---|---|---|---|
| fast, cold, 15 (in use) | 1.190 V (coupling) | 1.130 V (core) (1.154) | 1.087 V (core) (1.111) |
| fast, cold, 28 (reset code) | 1.428 V (coupling) | 1.402 V (core) | 1.354 V (core) |
| fast, cold, 32 | 1.487 V (coupling) (1.510: over) | 1.467 V (core) | 1.416 V (core) |
| tt, 30 (in use) | 1.265 V (coupling) | 1.207 V (core) (1.183 at 28) | 1.138 V (core) (1.115 at 28) |
| tt, 63 | 1.627 V (coupling), core 1.625 V, injection pair 1.531 V: **over** | 1.625 V (core) | 1.543 V (core) |
| slow, 57 (in use) | 1.350 V (coupling) | 1.312 V (core) | 1.188 V (core) |

The amplitude loop holds the tank at its target, so the codes in use stay within ratings at
every corner (largest Vds 1.19 to 1.35 V); the reset code 28 keeps 72 mV to the Vds rating at
fast, cold, and code 32 is within it there too (the sweep stopped at 32, so the highest code
within ratings at fast, cold is not known). A code written through the register block's
amplitude override is not limited by the loop: near 63 at tt it overstresses the coupling,
core and injection devices (Vds). The register block does not clamp it (AMP_MAX_CODE is 63,
since the slow corner needs 57).

## Release check

`signoff run --release` on each configuration in a fresh clone of 866f7af (2026-12-19,
docs/results/release.md): cap_bank SIGNOFF PASS; iresclk SIGNOFF FAIL, on quadrature_error
and logic_failures only (the two rows of signoff/pending, each with three recorded attempts
and a fourth look), whose `out_of_reach` keys are set at review in the locked limits file.

## Cost of CI

The CI run of 866f7af (`time bash .ci/run` in a fresh clone, 8 cores): 26 min 30 s, 157.7
core-minutes (under the 60 minutes allowed and the 30 aimed at). By bench: the six
closed-loop lock runs 68.7 core-minutes, the quadrature bench's 30 mismatch samples 21.2, the
monitor's 75 runs 16.8, the logic's flow 11.8, compare 10.0, bank 9.8, model 7.0, osc 2.9,
the logic bench 0.2, the three analog faults and the logic's 8.0; the drawn bank's own
configuration under a minute. The later whole runs, of 859ecc2 and of bcdf0d8 (the last;
the same figures), took 37 min 17 s and 35 min 4 s, 224.4 and 209.8 core-minutes, on the same
machine an hour later, every bench some 30 to 40 % dearer: within the 60 minutes allowed,
over the 30 aimed at. Per-bench tables of these and the
earlier runs, and what was cut: docs/results/ci-cost.md.

## Not covered

- Only the bank and the logic are drawn; every other analog block is its schematic. The
  bank's extraction is capacitance only (no wire resistance, so the drawn wiring's loss is
  not in any figure). Magic couples edges within 8 um only; the drawn p and n lines sit
  within it.
- The routed logic is timed on the flow's OpenRCX parasitics with the platform's nominal
  rules; its slow and fast corners differ in Liberty only, and the 5 % derate stands for the
  wires' spread. Its DRC leaves the chip's global density minimums to the chip (section The
  logic routed). The logic and the analog blocks are not placed together: no top-level
  layout, no wiring between them beyond the estimates in the schematics.
- The rows of the logic (logic_failures and the lor rows) run the RTL around the model with
  the committed tt parameter file; the flow bench runs every case of the logic bench again on
  the routed netlist (zero delay, the kit's cell models).
- Mismatch is sampled only where a row asks for it (quadrature_error, monitor_accuracy);
  every other figure is of nominal devices at the corner.
- Noise enters only through the model's estimate (added_jitter, phase noise by source); no
  transistor bench simulates noise in time.
- The lock detector reads the phase sampler's code once a clk_ctl cycle: a beat whose mean
  frequency lies near a whole multiple of 218.75 MHz aliases (rtl/lock_det.sv's header); band
  search leaves the oscillator within 1.4 bank steps, far from it, and the frequency check
  drops lock at such an offset within about 120 comparison cycles. The phase sampler was not
  run under mismatch, nor with the chains in other starting states.
- The logic's supply current in the closed loop is a load model from the routed logic's
  gate-level run at typical (section Operating conditions says what it leaves out).
- From the block benches, not run again on the present design: div_tb's buffer, divider and
  range parts (its chain, margin and phase parts were), and qmon_tb at slow and fast (its
  blocks hold no bank; tt gave the same figures).

## Plots

- `docs/plots/lock_tt.png`, `lock_slow.png`, `lock_fast.png`: the closed loop at each corner
  from preset -1 (schematic, cap_bank extracted), drawn with no new simulation from the lock
  runs of the CI run of 2eda9bd (`python3 benches/lock.py --replot
  /work/runs/ci-2eda9bd-signoff/iresclk/spec/lock/CORNER_preset_-1 --plot
  docs/plots/lock_CORNER.png --run-name "sign-off run of 2eda9bd"`, benches/lock.py of commit
  2265d5d, 2026-12-19, 0.03 core-minutes each).
- `docs/plots/tuning_tt.png`, `tuning_slow.png`, `tuning_fast.png`: the 32 codes'
  free-running frequency with the band, from the bank bench of the sign-off run of f6cac44
  (schematic, cap_bank extracted; `python3 benches/bank.py plot RUN_FOLDER...`).
- `docs/plots/cap_bank_layout.png`: the drawn bank, from its GDS (`python3 layout/cap_bank.py
  --plot`).
- `docs/plots/logic_layout.png`: the routed logic, the final GDS of the bench flow in the CI
  run of 866f7af drawn by KLayout with flow/run.py's plot (`make flow` draws it from its own
  run: `python3 flow/run.py --workdir build/flow --cores 4 --plot docs/plots/logic_layout.png`).
- `docs/plots/phase_noise_tt.png`: phase noise by source, free-running and locked (model,
  from block runs on the schematic with cap_bank extracted): the model bench's tt run of the
  CI run of 2eda9bd, drawn with no new simulation (`python3 benches/model_bench.py --replot
  /work/runs/ci-2eda9bd-signoff/iresclk/spec/model/tt --plot docs/plots/phase_noise_tt.png
  --run-name "sign-off run of 2eda9bd"`, commit 2265d5d, 2026-12-19, 0.06 core-minutes).
- `docs/plots/coldstart_tt.png`: cold start and band search on the model (RTL in Icarus around
  the model's plant, the tt parameter file generated on the present design, schematic with
  cap_bank extracted): `python3 benches/logic/bench.py --workdir /work/runs/logic_newparams
  --plot docs/plots/coldstart_tt.png`, 2026-12-19, 0.21 core-minutes (failures = 2, the two
  of the case no_lock that signoff/pending lists).
