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
| closed-loop start | bank preset one code off (-1 and +1) the code band search picks by rtl/dlf_bank.sv's rule (the highest code still above 7.0 GHz, from free-running runs with the incoming clock absent), amplitude code as the amplitude loop settles, starting phase error 112.5 to 118.7 degrees in the sign-off run of c050347 (at least 90 asked); the preset code's free-running frequency checked in each run, one step from the band-search code's on the preset's side |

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

The sign-off run: 2026-12-20, `time bash .ci/run` in a fresh clone of commit c050347
(`signoff run signoff/iresclk.toml`, SIGNOFF OPEN; 42 minutes 13 s on 8 cores, 272.0
core-minutes, section Cost of CI; the CI runs of f8211fe and 83d3920 after it gave the same
values.csv).
Its values.csv differs from that of the CI runs of 28e45c6
and 28b3729 before it only in the lock bench's run (injection enabled one clk_ctl period
earlier in each run, docs/results/lock.md section Cost): lock_flag_time at slow, preset -1,
21 cycles (20), the spur by 0.2 dB at most, the power by 0.003 mW. Worst figure of the runs at each corner (how many runs in
brackets); generated by `python3 benches/readme_table.py` from the run's values.csv and
report.json, as the README's.

| row | figure: worst at tt / slow / fast (runs) | limit | status | source |
|---|---|---|---|---|
| bank_low_spare | 13 / 22 / 3 codes | at least 1 codes | met | schematic; cap_bank extracted |
| bank_high_spare | 9 / 1 / 18 codes | at least 1 codes | met | schematic; cap_bank extracted |
| bank_step | 0.3771 / 0.5063 / 0.2855  | at most 1.0  | met | schematic; cap_bank extracted |
| lock_time | 3 (2) / 3 (2) / 2 (2) cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_flag_time | 21 (2) / 21 (2) / 20 (2) cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_time_typical | 3 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_flag_time_typical | 21 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| quadrature_error | 5.647 (10) / 6.294 (10) / 4.53 (10) deg | at most 4 deg | **unmet** (out of reach) (pending) | schematic; cap_bank extracted |
| quadrature_error_qinj | not measured | at most 4 deg | open: not built yet: the quadrature-injection mode (iresclk specification, section Modes) has no ref_ppf, no injection into the Q tank and no qinj register bit; the quadrature bench stops before any simulation when SIGNOFF_QINJ = 1 | - |
| quadrature_error_qinj_stretch | not measured | at most 1.5 deg | open: stretch row (gates nothing), not measured in this run | - |
| lock_time_qinj | not measured | at most 30 cycles | open: not built yet: the quadrature-injection mode has no circuit; the lock bench stops before any simulation when SIGNOFF_QINJ = 1 | - |
| lock_flag_time_qinj | not measured | at most 30 cycles | open: not built yet: the quadrature-injection mode has no circuit; the lock bench stops before any simulation when SIGNOFF_QINJ = 1 | - |
| power_qinj | not measured | at most 32 mW | open: not built yet: the quadrature-injection mode has no circuit; the lock bench stops before any simulation when SIGNOFF_QINJ = 1 | - |
| monitor_accuracy | 0.8182 (25) / 0.8182 (25) / 0.8182 (25) deg | at most 1.5 deg | met | schematic |
| added_jitter | 0.0083 / 0.01132 / 0.006584 ps | at most 1.5 ps | met | model (estimate from device noise), fed by block runs on the schematic; cap_bank extracted |
| model_agreement | 4.186 / 11.27 / 0.9544 % | at most 20 % | met | model against the schematic's whole transistor deck; cap_bank extracted |
| spur | -52 (2) / -56.53 (2) / -48.71 (2) dBc | at most -40 dBc | met | schematic; cap_bank extracted |
| spur_stretch | -52 (2) / -56.53 (2) / -48.71 (2) dBc | at most -45 dBc | met on the schematic (stretch) | schematic; cap_bank extracted |
| power | 20.22 (2) / - / - mW | at most 32 mW | met | schematic; cap_bank extracted |
| coupling_ratio | 0.366 / 0.3719 / 0.3636  | at least 0.1 and at most 0.4  | met | schematic; cap_bank extracted |
| stable_mode | 0 / 0 / 0 starts | at most 0 starts | met | schematic; cap_bank extracted |
| startup | 0 / 0 / 0 starts | at most 0 starts | met | schematic; cap_bank extracted |
| wire_req | 0.7622 / 0.7622 / 0.7622 % | at most 5 % | met | schematic; cap_bank extracted |
| wire_ceq | 2.456e-06 / 1.865e-05 / 3.355e-07 % | at most 5 % | met | schematic; cap_bank extracted |
| tank_q | 0.03226 / 0.07261 / 0.01822 % | at most 10 % | met | schematic; cap_bank extracted |
| coil_q | 10 / - / -  | at least 9.5 and at most 10.5  | met | schematic; cap_bank extracted |
| logic_failures | 0 / - / -  | at most 0  | met | RTL in Icarus around the model's plant |
| lor_flag | 12 / - / - cycles | at most 16 cycles | met | RTL in Icarus around the model's plant |
| lor_gate | 10 / - / - cycles | at most 16 cycles | met | RTL in Icarus around the model's plant |
| lor_codes_held | 0 / - / -  | at most 0  | met | RTL in Icarus around the model's plant |
| band_search_failure | 1 / - / -  | at least 1  | met | RTL in Icarus around the model's plant |
| reset_unknowns | 0 / - / -  | at most 0  | met | RTL in Icarus (reset test) |
| flow_setup | 1.614 / - / - ns | at least 0 ns | met | routed logic (OpenROAD flow), OpenSTA at the kit's slow and fast Liberty |
| flow_hold | 0.0758 / - / - ns | at least 0 ns | met | routed logic (OpenROAD flow), OpenSTA at the kit's slow and fast Liberty |
| flow_route | 0 / - / -  | at most 0  | met | routed logic (OpenROAD flow), the detailed router's count |
| flow_drc | 0 / - / -  | at most 0  | met | routed logic's GDS, the kit's KLayout DRC deck |
| flow_lvs | 0 / - / -  | at most 0  | met | routed logic's GDS against its netlist, the kit's KLayout LVS deck |
| logic_power | 3.105 / - / - mW | no limit mW | printed (stretch) | routed logic (OpenROAD flow), OpenSTA at typical, activity of the logic bench's cold start on the routed netlist |
| goal total_power_mw | 23.32 = 20.22 (spec.power) + 3.105 (spec.logic_power) at tt | at most 32 mW | met | the rows it sums |

Goal total_power_mw (power + logic_power at tt, at most 32 mW): 23.319 mW in signoff's goals
check, met (section Power).

Notes on the rows:
- lock_time, lock_flag_time: a run has figures only if the phase settled and held 20 cycles
  (every cycle from cycles_to_lock on coherent, with 32 oscillator periods) and the flag rose
  after that and was held 8 cycles; a false lock (the flag before the phase settled, or
  falling again) prints none. rtl/lock_det.sv raises the flag at sample 10 after enable at
  the earliest (20 comparison cycles); it came at 20 or 21 in every run.
- quadrature_error (unmet, out of reach in the base mode): 10 mismatch samples a corner, at
  plus and minus half a bank step of residual detuning; floor analysis, three attempts and a
  fourth look in docs/attempts/quadrature_error/. The lock runs' own locked quadrature error
  at the far lane taps, a full bank step off the free-running code, is 4.6 to 9.9 degrees
  (docs/results/lock.md). The quadrature-injection mode's rows are not built yet.
- monitor_accuracy: 5 mismatch samples at each of qerr -6, -3, 0, 3, 6 degrees and each
  corner, searched by rtl/qmon_ctrl.sv under d_cosim.
- added_jitter is an estimate from device noise (the ISF from charge kicks and .noise at the
  cycle's bias points), not a transient's jitter: ngspice's devices are silent in transient.
- model_agreement: the model fitted to the block deck's step of the incoming clock down by
  half a bank step, judged against the whole transistor deck's step up by half a step (a
  stimulus it was not fitted to; docs/results/model.md).
- spur, power: with the logic's supply current drawn by its load model (section Operating
  conditions); the spur moved from -78 to -84 dBc without it to -49 to -57 dBc with it.
- logic rows: the RTL in Icarus (cocotb) around the model's plant with the tt parameters;
  the lock detector reads the phase sampler's code, and the beats 15 %, 5 % and 2 % beyond
  the lock edge never raise the flag (docs/results/logic.md).
- flow rows: the routed logic (section The logic routed); slack over both of the kit's
  Liberty corners, so one column.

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

From the lock runs of the sign-off run of c050347 (their lock_summary.json files): the
closed loop with the phase sampler on transistors, the logic's supply current drawn by its
load model on the logic's rail. *Flag held*: cycles from the flag's rise to the run's end (at
least 8); *preset check*: the preset code's free-running frequency in the run, in bank steps
from one step off the band-search code's (within 0.5 asked); *osc_ph*: the phase sampler's
code from enable, one a clk_ctl cycle (it held one value from the flag on in every run);
*load model*: the power that the logic's load model took, left out of the power.

| corner | preset | band-search code | preset code | amplitude code | start error (deg) | cycles to lock | cycles to flag | flag held | preset check (steps) | osc_ph | spur (dBc) | power (mW) | load model (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1 | 13 | 12 | 30 | 117.9 | 2 | 20 | 8.1 | +0.06 | 00 01 11 11 ... held | -52.0 | 20.21 | 3.03 |
| tt | +1 | 13 | 14 | 30 | 115.1 | 3 | 21 | 8.0 | -0.18 | 01 00 10 10 ... held | -52.2 | 20.22 | 3.03 |
| slow | -1 | 5 | 4 | 57 | 113.8 | 2 | 21 | 8.9 | +0.06 | 01 01 01 01 ... held | -56.5 | 21.68 | 2.73 |
| slow | +1 | 5 | 6 | 57 | 112.5 | 3 | 21 | 8.0 | -0.16 | 11 00 10 10 ... held | -57.5 | 21.69 | 2.73 |
| fast | -1 | 22 | 21 | 15 | 118.7 | 2 | 20 | 8.1 | -0.15 | 11 10 10 10 ... held | -49.1 | 20.78 | 3.34 |
| fast | +1 | 22 | 23 | 15 | 118.5 | 2 | 20 | 8.1 | -0.19 | 00 01 01 01 ... held | -48.7 | 20.78 | 3.34 |

Against the CI runs of 28e45c6 and 28b3729 (the reset released after the chain's first
regular clk_ctl edge, one clk_ctl period later): the same codes, lock and flag counts but
the flag at slow, preset -1 (20 there), the starting errors within 0.3 degrees, the spur
within 0.2 dB, the power within 0.01 mW. Against the runs before those (the sign-off run of
866f7af, 2026-12-19): the flag from 28 and 29 cycles to 20 and 21; the spur from -78 to -84 dBc to -49 to -57 dBc (the logic's current,
which the deck did not draw before); the power at tt from 19.48 to 20.21 mW (the phase
sampler, some 0.7 mW). docs/results/lock.md holds these runs and the development runs before
them.

## Block figures (block benches; schematic, cap_bank extracted where the bench holds the bank)

Each figure names the run that made it and whether it is of the **schematic** (transistor
netlists of `analog/`, IHP SG13G2 models in ngspice), of the schematic with the drawn bank's
extraction in its place (**schematic, cap_bank extracted**), or of the **model**; the rows'
own figures are those of the sign-off run above. Tanks and bank and The drawn bank come from
the sign-off run. The sections from Oscillator on are of the present design (the extracted
bank, the coil at 1.7125 nH, amplitude codes 30 / 57 / 15 and quadrature's bank codes 13 / 5 /
23 at tt / slow / fast): block benches run again on 2026-12-19 outside signoff (each corner's
models from benches/spice.py, the leaves from analog/ with build/layout/cap_bank_pex.spice,
the extraction that CI simulated; the benches of commit bbfd212; one run folder a run), and
the osc and model benches' figures read from the CI run of 2eda9bd (2026-12-19, `time bash
.ci/run` in a fresh clone, whose values.csv is that of the sign-off run above). Where a figure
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
code 16). qosc_tb: `python3 benches/blocks/qosc_tb.py --corner CORNER --code 30|57|15 --bank 16` (one
20 ns start-up, injection gated, the tanks' other loads on), 2026-12-19, commit bbfd212, a run
folder a corner, 0.4 core-minutes each. Coupling ratio and start-ups: the osc bench of the CI
run of 2eda9bd. The figure before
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
Schematic, cap_bank extracted: `python3 benches/blocks/inj_tb.py --corner CORNER`, 2026-12-19,
commit bbfd212, a run folder a corner, 0.16 to 0.17 core-minutes each.

| figure | tt | slow | fast |
|---|---|---|---|
| DAC current, code 16 / 32 / 63 | 0.407 / 0.800 / 1.535 mA | 0.394 / 0.775 / 1.484 mA | 0.454 / 0.891 / 1.709 mA |
| first harmonic of the injected differential current, code 32 | 1.068 mA | 1.016 mA | 1.181 mA |
| **residual injection at 7 GHz with inj_en low, as % of code 32's** (at most 2 % asked) | **1.078 %** | **1.655 %** | **0.756 %** |
| I tank less Q tank differential capacitance while injecting, the Q dummy buffer loaded as in the top level | +0.49 fF | +0.42 fF | +0.58 fF |

Nothing of the injection path holds the bank or the coil: every figure is that of before.
The last row is from the bench's load deck with one line added, the Q tank's dummy chain
buffer loaded by a cml_div2 as analog/iresclk_top.spice loads it (`ngspice -b load.sp` on a
copy of that run's load deck with the line added, not committed). The bench's own deck leaves that buffer open while
its I buffer drives the chain's divider, and gives +0.02 / -0.03 / +0.11 fF (results page
"Oscillator, injection path and quadrature: results", section "On the present design").

### Divider chains (benches/blocks/div_tb.py)

Schematic (the chains hold no bank): `python3 benches/blocks/div_tb.py --corners CORNER --only
chain,margin --workdir DIR`, 2026-12-19, commit bbfd212, a run folder a corner, 8.5 / 8.5 / 8.7
core-minutes (the buffer, divider and range parts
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
--corner tt --workdir DIR`, 2026-12-19, commit bbfd212, 0.29
core-minutes) and gave every figure above to its last digit; slow and fast were not run
again and stand from the development runs (results page "Quadrature monitor: blocks, search
and bench", section "Gain and offset before and after the swap").
`qmon_dac` takes its own reference through its own kit inverters (not the logic's output
levels); the mixer's LO and RF are AC-coupled onto their own gate bias, and its summing node
sits inside the comparator's range at every corner (0.58 to 0.64 V). A reading is
(reading - 62) / 2.64 degrees.

### Phase-domain model (benches/model_bench.py)

Figures of the **model**, fed by block runs on the schematic with cap_bank extracted at each
corner, from the model bench of the sign-off run of c050347 (read from its logs, not run
again; docs/results/model.md gives the method and the runs before). Every block run holds the
amplitude code that the amplitude loop settles to, found on the lean deck as the lock bench
finds it (30 / 57 / 15 at tt / slow / fast). The lock range (Adler's equation, fitted to the
locked oscillator's response to a step of the incoming clock down by half a bank step)
179.4 / 145.2 / 210.2 MHz; the locked dynamics at one bank step of detuning have two real
poles, 1090.7 and 73.8 MHz at tt (3138.4 and 56.8 at slow, 1304.8 and 82.0 at fast), and the
locked noise goes through that transfer: its corner 105.8 / 71.1 / 153.3 MHz against Adler's
single corner 85.8 / 62.8 / 102.6 MHz. Added jitter 0.0083 / 0.01132 / 0.006584 ps (an
estimate from device noise; with Adler's single corner it would be 0.008554 / 0.01164 /
0.00685 ps); free-running jitter (10 kHz to 100 MHz) 5.265 / 1.912 / 4.918 ps. The row
model_agreement is judged on the whole deck's step up by half a bank step, which the model
was not fitted to: 4.186 / 11.27 / 0.9544 % (at most 20).

## Power

Over the locked tail of the lock bench's runs (both supply pins, the bond wires' loss
included, less what the logic's load model takes; **schematic, cap_bank extracted**, the
sign-off run of c050347): 20.22 mW at tt (21.69 at slow, 20.78 at fast; 19.48 / 21.09 /
19.87 in the run of 866f7af, before the phase sampler). The phase sampler: its taps about
0.165 mA a divider at tt in three dividers (both chains and the Q tank's dummy), its
samplers, inverters and flops 0.074 mA (docs/results/phase_sampler.md), some 0.7 mW. From
the block benches at tt, before the phase sampler: the two divider chains about 6.6 mW (5.53
mA at 7.0 GHz, div_tb), the oscillator core and tail DAC about 7.9 mW at the code in use
(6.310 + 0.237 mA, qosc_tb, cap_bank extracted), the injection DAC at code 32 about 1.0 mW,
the monitor, idle, about 0.22 mW; the rest (bias, peak detectors, the chains' and monitor's
buffers, the Q dummy's divider, detector, comparators, logic output cells, the logic rail's
strap, bond-wire loss) is the difference, not measured block by block.

The logic (routed, section The logic routed below): 3.105 mW at typical (flow/run.py,
OpenSTA at the kit's typical Liberty with the activity of the logic bench's cold start on the
routed netlist). In the lock runs its supply current is drawn by a load model (section
Operating conditions), whose power (3.03 mW at tt, 2.73 at slow, 3.34 at fast, on the rail
vddl) is taken out of the power row so that the two do not overlap. The whole IP at typical,
the goal total_power_mw: 20.22 + 3.105 = **23.32 mW** (signoff's goals check in the CI run of
c050347: 23.321; at most 32 mW), met.

## The logic routed (flow/run.py; docs/results/flow.md)

`iresclk_ctrl` through the kit's stock OpenROAD flow by one script (`make flow`; the signoff
bench `flow`), judged on the **routed logic**: 1,875 cells on 279.75 x 279.75 um, one clock
(clk_ctl, 109.375 MHz). The bench flow of the sign-off run of c050347: setup slack +1.614 ns
(worst at slow, with the metal fill grounded), hold slack +0.0758 ns (worst at fast), over
every path group with a 5 % derate on cells and nets at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty, on the flow's OpenRCX parasitics and again with the fill
grounded; every synchronous input's delay from its block's own timing (flow/input_delays.py:
the detector's retiming edge, the comparators' clock to output, qmon_high on clk_ctl's
falling edge, osc_ph the kit flop's); the router leaves 0 violations; the kit's KLayout DRC
finds 0 errors over every rule table, the antenna deck, the density deck (every metal layer's
global density inside its limits after the flow's own metal fill, flow/metal_fill.py) and
the extra-rule deck (in 4 parts), with only the front-end rule AFil.g printed apart (it
judges a whole chip's fill); the kit's KLayout LVS matches the GDS to the routed netlist;
power 3.105 mW at typical. Every case of the logic bench runs again on the routed netlist
(the kit's cell models, zero delay) and passes.

## Device stress (benches/blocks/stress_tb.py)

Not run again with the phase sampler and the logic's rail. Of their devices: the taps'
highest voltage was 1.387 V at fast in the divider bench's phase part (docs/results/
phase_sampler.md); the logic rail's NMOS decoupling has the rail's voltage across its gate:
v(vddl) - v(vss) at most 1.201 / 1.139 / 1.264 V at tt / slow / fast over the whole closed-loop
runs of preset -1 (and 1.264 V at fast, preset +1) of the CI run of f8211fe (read from their
waveforms, no new simulation; schematic, cap_bank extracted). The table below is of the design
before them.

Ratings: |Vgs|, |Vgd| at most 1.65 V (SG13G2 Process Specification, Rev. 1.2, section 2.1);
|Vds| at most 1.5 V (the kit's low-voltage MOS model parameters). Locked at 7.0 GHz
(injection code 32), schematic, cap_bank extracted, the coil at 1.7125 nH, at quadrature's
bank code in use (13 / 5 / 23 at tt / slow / fast): `python3 benches/blocks/stress_tb.py
--corner CORNER --bank B --codes ...`, 2026-12-19, commit bbfd212, a run folder a corner, 0.43
/ 0.30 / 0.15 core-minutes at fast / tt / slow. In brackets the figure before (schematic bank, coil at 1.761 nH) where it moved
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

`signoff run --release` was not run on this revision. The last, on 866f7af
(docs/results/release.md), failed on quadrature_error and logic_failures alone; logic_failures
is met now and quadrature_error carries the locked limits file's `out_of_reach`, but the rows
of the quadrature-injection mode stand open until it is built, and at a release nothing may
be open.

## Cost of CI

The last CI run, of 83d3920 (`time bash .ci/run` in a fresh clone, 8 cores): 38 min 52 s,
246.7 core-minutes, the same values.csv as the runs of f8211fe (37 min 31 s, 237.6) and
c050347 (42 min 13 s, 272.0 core-minutes) before it (the machine's speed moved between them); before the cuts of c050347,
the run of 28b3729: 49 min 50 s, 292.5 core-minutes; against a budget of 200 core-minutes
and 35 minutes: **not met**. In the run of c050347, by bench: the
six closed-loop lock runs 109.1 core-minutes, the quadrature bench's 30 mismatch samples
38.1, the monitor's 75 runs 26.9, compare 21.7, model 14.2, bank 13.7, the logic's flow 12.9,
osc 4.9, the faults 27.4. The osc bench, whose blocks have not changed, took 4.9 core-minutes
against 2.9 in the run of 866f7af (157.7 core-minutes, 26 min 30 s): the machine ran slower
that day than on the days of the runs that met the budget; the design has added the phase
sampler and the logic's current load since. The schedule, per-bench tables, what was cut
and what is left: docs/results/ci-cost.md.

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
  runs of the CI run of c050347 (`python3 benches/lock.py --replot RUN_FOLDER --plot
  docs/plots/lock_CORNER.png --run-name "CI run of c050347"`, RUN_FOLDER that run's
  build/signoff/iresclk/spec/lock/CORNER_preset_-1, 2026-12-20, 0.05 core-minutes each).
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
  RUN_FOLDER --plot docs/plots/phase_noise_tt.png --run-name "sign-off run of 2eda9bd"`,
  RUN_FOLDER that run's build/signoff/iresclk/spec/model/tt, commit 2265d5d, 2026-12-19, 0.06 core-minutes).
- `docs/plots/coldstart_tt.png`: cold start and band search on the model (RTL in Icarus around
  the model's plant, the tt parameter file generated on the present design, schematic with
  cap_bank extracted): `python3 benches/logic/bench.py --workdir DIR
  --plot docs/plots/coldstart_tt.png`, 2026-12-19, 0.21 core-minutes (failures = 2, the two
  of the case no_lock that signoff/pending lists).
