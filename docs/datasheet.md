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
| supply network (every closed-loop run) | four pins: vdd (tanks' centre taps, DACs, bias, peak detectors, monitor), vddd (both divider chains, the Q dummy chain input, the detector, the phase sampler, both comparators), vddl (the logic alone: in the bench its output cells and its current's load model), vss. Each supply pin behind one bond wire of 0.15 ohm and 1 nH, vss behind two in parallel, from ideal sources at the package's far side; no ideal source on an IP pin. The IP's own decoupling: kit MIM (cap_cmim) on vdd, 40 pF direct and 120 pF behind a kit rsil of 3.3 ohm, on vddd 40 pF direct and 60 pF behind 5.4 ohm (the resistors damp the bond loops' resonances near 325 and 410 MHz); on vddl kit thin-oxide NMOS capacitors, 800 pF direct and 400 pF behind a kit rsil of 1.0 ohm at tt (93,760 um2 of gate; section Area). Since commit 6d442d1: the rows' table below is of the CI run of 0068089, in which vddl was a rail fed from vddd through a kit rsil strap of 2.0 ohm with 400 pF of NMOS decoupling (31,200 um2 of gate); the lock runs on the present pin are in section The logic's supply pin vddl |
| the logic's supply current (every closed-loop run) | the logic runs as RTL under d_cosim, which draws nothing; the deck draws its current from vddl to vss by a load model (benches/loop.py, LOGIC_CURRENT): the routed logic's current over one clk_ctl cycle in the locked state, from its gate-level run (flow/logic_current_tt.csv, written by flow/logic_current.py, `make logic-current`, from the run of flow/run.py on the routed logic of 70ce440, the present logic: mean 2.663 mA, 3.195 mW at typical, peak 161.1 mA; 5.27 mA at 218.75 MHz, 5.17 mA at 437.5 MHz, from the file's header; the file before, of b8f91d4's logic, had a mean of 2.423 mA, and the one before it, of 0768c52's, 2.553 mA), repeated every clk_ctl period from the clk_ctl edge that enables injection. **An estimate.** It leaves out: glitches (the gate-level run is zero-delay), each transition's real current shape (a rectangle over its transition time), arrivals earlier than the latest path, the cycle-to-cycle changes of the locked state (one mean cycle), the logic's own decoupling and its supply grid's resistance, its current before that edge (reset and the free-running start), and the corners (the file is typical; at slow and fast each charge is scaled by the supply, C V, and the timing kept). Rows below 0.1 of the mean current are drawn as their mean (39 of the 200 rows kept; the cycle's harmonics up to the 29th within 0.01 mA of the file's, computed from the file, with no simulation). Its power is left out of the power row (it is the row logic_power's) |
| closed-loop start | the incoming clock running from time 0 in every run, as upstream's clock runs through calibration; bank preset one code off (-1 and +1) the code band search ends on by rtl/dlf_bank.sv's rule (the nearer code of its bracket, from free-running runs with injection gated and the clock running); amplitude code as the amplitude loop settles (a code its runs leave undecided within the amplitude comparator's offset spread, 4.59 mV rms, taken either way, the code held with the other decision checked to lock at the preset code); the reset released after the chain's first clk_ctl edge after 32 oscillator periods, or the next, whichever predicts a starting error of 120 to 170 degrees, else the run made again from time 0 with the clock's phase there set: the starting error set by the clock's phase at time 0 and the choice of the enabling edge (starting errors in section Lock runs; at least 90 asked); the enabling edge checked to come 64 oscillator periods after the release's on every path; the preset code's free-running frequency checked in each run, one step from the band-search code's on the preset's side; both decks at one step rule, 1/40 of a clock period (its convergence: docs/results/lock.md, section The step rule) |

## Ports

IP pins: `vdd vddd vddl vss ref_p ref_n i_p i_n q_p q_n clk_ctl rst_n spi_sclk spi_csn
spi_mosi spi_miso lock`. Three 1.2 V supplies, each on its own pin and bond wire: `vdd` the
tanks, DACs, bias, detectors and monitor; `vddd` the dividers, the bang-bang detector, the
comparators and the phase sampler; `vddl` the logic alone (its cells and output cells), so
that its clock-edge current does not ride on the chains' and tanks' rails; `vss` the common
ground (two bonds).

See [blocks.md](blocks.md) for every block's ports. The top level `iresclk_analog`
(`analog/iresclk_top.spice`: `vdd vddd vss ref_p ref_n i_p i_n q_p q_n ...`) and the logic
`iresclk_ctrl` (`rtl/iresclk_ctrl.sv`) meet at the code nets: `bias_en`, `amp_code[5:0]`,
`bank_code[4:0]`, `inj_code[5:0]`, `inj_en`, `qmon_code[5:0]`, `qmon_swap`, `qmon_en`, and the
detector and comparator outputs `bb_early`, `bb_late`, `pk_high`, `qmon_high`, `ref_tick`,
the phase sampler's Gray code `osc_ph0 osc_ph1` (the logic's `osc_ph[1:0]`), with the logic
clock `clk_ctl`; `vddl` is the logic's supply pin, a port of the analog top level, which
decouples it (and, since 6d442d1, no longer feeds it from vddd). `qmon_en` enables the monitor comparator's clock gate, a cell of the IP
(qmon_gate, analog/qmon_gate_top.spice, a kit nor2b inside iresclk_analog: qmon_clk = NOT
clk_ctl while qmon_en), so iresclk_analog takes the enable, not a gated clock. Reset values
start the oscillator: bias_en 1, amp_code 28, bank_code 16, inj_code 48 (the injection code in
use, which every bench runs), inj_en 0, qinj 0 (the base mode).

The SPI register block's map is in rtl/regs.sv's header. Besides the status, code and
override registers it holds RELOCKS (0x07, read: the sequencer's relocks since reset,
saturating at 255) and CFG (0x0D, read and write: bit 0 the relock enable, 1 at reset; bit 1
the quadrature-injection mode, 0 at reset, which the logic's output qinj takes only while
injection is gated, so that a write under lock takes effect at the next band search; SEQ bit 3
reads the mode in use). With
the relock enabled, after a loss of lock that is not a loss of reference the sequencer gates
injection, runs band search again from the present code and enables injection again; an
override moves the bank code only in band search and the amplitude code only in the
amplitude loop's state (injection gated in both), and under loss of reference both codes
stay frozen.

## Results by row of the iresclk specification (section Checks)

The sign-off run: 2026-12-23, `/usr/bin/time -v bash .ci/run` in a fresh clone of commit
eaea916, an empty HOME (`signoff run signoff/iresclk.toml` SIGNOFF OPEN, everything that failed
on signoff/pending: quadrature_error, flow_drc and the project's monitor_accuracy_3sigma;
`signoff run signoff/cap_bank.toml` SIGNOFF PASS; exit 0; 80 minutes 40 s on 8 cores, 524.4
core-minutes; pytest 960 passed; all four planted faults caught: the model row's 34.04 to 46.15 %
over the corners, stable_mode 2 starts at tt, lor_flag 22.23 cycles, the bank's LVS). It carries,
against the CI run of 654b8f5: cml2cmos's current-biased stage 0 in both divider chains and the
project's row chains_divide (0 wrong periods at the twelve crossings of the supply and
temperature ranges with tt, ss and ff; section Divider chains; docs/failures/
vertex-ss-cold-low-supply-chains-stall.md); the monitor's quads' larger bias resistors and
transmission gates, its buffers' loads at 4u x 15.2u, bias_cgm's four-unit ib_mon leg and
qmon_dac's step for the gain, with the project's row monitor_accuracy_3sigma (missed: -1.540 /
+1.560 degrees against -+1.5; section Quadrature monitor) and monitor_accuracy_tail at 1.076
degrees; lock_time_slow_step50 / lock_flag_time_slow_step50 3 and 22 cycles; ref_stop_ticks 0
at every corner both ways. Every row of signoff/met is met again. Worst figure of the runs at
each corner (how many runs in brackets); generated by `python3 benches/readme_table.py
RUN_FOLDER RUN` from the run's values.csv and report.json, as the README's. Sections below that
give figures of earlier runs say which (the lock tables: the CI run of 9dded0c).

| row | figure: worst at tt / slow / fast (runs) | limit | status | source |
|---|---|---|---|---|
| bank_low_spare | 13 / 22 / 3 codes | at least 1 codes | met | schematic; cap_bank extracted |
| bank_high_spare | 9 / 1 / 18 codes | at least 1 codes | met | schematic; cap_bank extracted |
| bank_step | 0.2941 / 0.4279 / 0.2172  | at most 1.0  | met | schematic; cap_bank extracted |
| lock_time | 3 (2) / 3 (2) / 2 (2) cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_flag_time | 22 (2) / 22 (2) / 23 (2) cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_time_typical | 3 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_flag_time_typical | 22 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| quadrature_error | 6.873 (10) / 7.141 (10) / 6.316 (10) deg | at most 4 deg | **unmet** (out of reach) (pending) | schematic; cap_bank extracted |
| quadrature_error_qinj | 1.387 (10) / 1.777 (10) / 1.312 (10) deg | at most 4 deg | met | schematic; cap_bank extracted |
| quadrature_error_qinj_stretch | 1.387 (10) / 1.777 (10) / 1.312 (10) deg | at most 1.5 deg | missed on the schematic (stretch) | schematic; cap_bank extracted |
| lock_time_qinj | 2 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| lock_flag_time_qinj | 23 (2) / - / - cycles | at most 30 cycles | met | schematic; cap_bank extracted |
| power_qinj | 28.45 (2) / - / - mW | at most 32 mW | met | schematic; cap_bank extracted |
| monitor_accuracy | 0.697 (25) / 0.7273 (25) / 0.8182 (25) deg | at most 1.5 deg | met | schematic |
| added_jitter | 0.01209 / 0.01729 / 0.007019 ps | at most 1.5 ps | met | model (estimate from device noise), fed by block runs on the schematic; cap_bank extracted |
| model_agreement | 8.94 / 14.39 / 14.28 % | at most 20 % | met | model against the schematic's whole transistor deck; cap_bank extracted |
| spur | -56.41 (2) / -57.62 (2) / -56.13 (2) dBc | at most -40 dBc | met | schematic; cap_bank extracted |
| spur_stretch | -56.41 (2) / -57.62 (2) / -56.13 (2) dBc | at most -45 dBc | met on the schematic (stretch) | schematic; cap_bank extracted |
| power | 24.6 (2) / - / - mW | at most 32 mW | met | schematic; cap_bank extracted |
| coupling_ratio | 0.366 / 0.3719 / 0.3636  | at least 0.1 and at most 0.4  | met | schematic; cap_bank extracted |
| stable_mode | 0 / 0 / 0 starts | at most 0 starts | met | schematic; cap_bank extracted |
| startup | 0 / 0 / 0 starts | at most 0 starts | met | schematic; cap_bank extracted |
| wire_req | 0.7622 / 0.7622 / 0.7622 % | at most 5 % | met | schematic; cap_bank extracted |
| wire_ceq | 2.456e-06 / 1.865e-05 / 3.355e-07 % | at most 5 % | met | schematic; cap_bank extracted |
| tank_q | 0.03226 / 0.07261 / 0.01822 % | at most 10 % | met | schematic; cap_bank extracted |
| coil_q | 10 / - / -  | at least 9.5 and at most 10.5  | met | schematic; cap_bank extracted |
| logic_failures | 0 / - / -  | at most 0  | met | RTL in Icarus around the model's plant |
| lor_flag | 14.23 / - / - cycles | at most 16 cycles | met | RTL in Icarus around the model's plant |
| lor_gate | 14.23 / - / - cycles | at most 16 cycles | met | RTL in Icarus around the model's plant |
| lor_codes_held | 0 / - / -  | at most 0  | met | RTL in Icarus around the model's plant |
| band_search_failure | 1 / - / -  | at least 1  | met | RTL in Icarus around the model's plant |
| reset_unknowns | 0 / - / -  | at most 0  | met | RTL in Icarus (reset test) |
| flow_setup | 1.603 / - / - ns | at least 0 ns | met | routed logic (OpenROAD flow), OpenSTA at the kit's slow and fast Liberty |
| flow_hold | 0.0847 / - / - ns | at least 0 ns | met | routed logic (OpenROAD flow), OpenSTA at the kit's slow and fast Liberty |
| flow_route | 0 / - / -  | at most 0  | met | routed logic (OpenROAD flow), the detailed router's count |
| flow_drc | 1 / - / -  | at most 0  | **unmet** (pending) | routed logic's GDS, the kit's KLayout DRC deck |
| flow_lvs | 0 / - / -  | at most 0  | met | routed logic's GDS against its netlist, the kit's KLayout LVS deck |
| logic_power | 3.245 / - / - mW | no limit mW | printed (stretch) | routed logic (OpenROAD flow), OpenSTA at typical, activity of the logic bench's cold start on the routed netlist |
| goal total_power_mw | 27.85 = 24.6 (spec.power) + 3.245 (spec.logic_power) at tt | at most 32 mW | met | the rows it sums |

Goal total_power_mw (power + logic_power at tt, at most 32 mW): 27.845 mW in signoff's goals
check of the CI run of eaea916 (26.763 in those of 9dded0c and 654b8f5), met (section Power).

Notes on the rows:
- lock_time, lock_flag_time: a run has figures only if the phase settled and held 20 cycles
  (every cycle from cycles_to_lock on coherent, with 32 oscillator periods) and the flag rose
  after that and was held 8 cycles; a false lock (the flag before the phase settled, or
  falling again, or a cycle slipped after it) prints none. rtl/lock_det.sv raises the flag at
  sample 11 after enable at the earliest (22 comparison cycles); it came at 22 or 23 in every
  run, and the phase had settled by cycle 3 in every run.
- quadrature_error (unmet, out of reach in the base mode): 10 mismatch samples a corner, at
  plus and minus half a bank step of residual detuning; floor analysis, three attempts and a
  fourth look in docs/attempts/quadrature_error/. At the injection code 48 every sample's
  locked runs settled (at 32 one at slow did not, and the row had no figure there). The lock
  runs' own locked quadrature error at the far lane taps, a full bank step off the
  free-running code, is 3.4 to 10.8 degrees in the base mode and 0.09 to 0.20 in the
  quadrature-injection mode (section Lock runs).
- monitor_accuracy: 5 mismatch samples at each of qerr -6, -3, 0, 3, 6 degrees and each
  corner, searched by rtl/qmon_ctrl.sv under d_cosim, the comparator clocked through the IP's
  own gate qmon_gate (section Quadrature monitor): 0.727 / 0.818 / 0.818 degrees at worst. The
  project's row monitor_accuracy_tail, 16 samples at -6, 0 and +6 at tt: 1.197 at worst (sample
  6 at -6); on the monitor before its buffers' larger loads (2332112) it read 1.576 there, three
  of 48 over 1.5 (docs/results/monitor.md). One unit of the reading is 0.379 degree.
- added_jitter is an estimate from device noise (the ISF from charge kicks and .noise at the
  cycle's bias points), not a transient's jitter: ngspice's devices are silent in transient.
  The results table above is the CI run of 0068089's; with the tail DAC's and bias's I and Q
  parts added with their signs and the injection DAC's noise through the lock range, the runs
  of the model section read 0.02058 / 0.01801 / 0.01257 ps.
- model_agreement: the model fitted to the block deck's step of the incoming clock down by
  half a bank step, judged against the whole transistor deck's answer to a 90 degree phase
  step of the incoming clock (a stimulus it was not fitted to and cannot mirror;
  docs/results/model.md). The results table above is the CI run of 0068089's, on the step
  up: the phase step reads 4.296 / 1.633 / 0.3875 % in the runs of the model section.
- spur, power: with the logic's supply current drawn by its load model (section Operating
  conditions); the spur moved from -78 to -84 dBc without it to -49 to -58 dBc with it (the
  logic's rail then fed from vddd through a 2 ohm strap). With vddl a pin of its own (commit
  6d442d1, section The logic's supply pin vddl; lock runs outside CI, not yet a CI run): spur
  -57.79 / -59.62 / -57.49 dBc at tt / slow / fast, power 20.244 mW at tt.
- logic rows: the RTL in Icarus (cocotb) around the model's plant with the tt parameters.
  The lock detector reads the phase sampler's code and judges a beat by its net travel within
  the last 8 samples (or a confirmed jump of 2 states), a loss of lock needing the beat held 4
  samples; the bang-bang decision plays no part. The beats 15 %, 5 % and 2 % beyond the lock
  edge never raise the flag in the bench's cases; of 300 seeded starts a set on each side,
  none 2 % or 5 % beyond raises it, 23 above and none below 1 % beyond do, and 1 and 2 of
  600 locked starts at 0.95 and 0.98 of the edge drop their flag and relock (listed misses,
  not failures; docs/results/logic.md; the plant at the injection code 48). The flag holds over a drift of the chains' delay
  from its tt to its slow value and of one bank step over 2000 comparison cycles, over a
  glitch of 2 states and with a dithering decision, and a beat after lock relocks. Band
  search ends on the nearer code of its bracket in every case. lor_flag and lor_gate, 14.23
  cycles (14.16 at c7a30d2, on the parameters at code 32): the worst of the loss-of-reference case's 36 stops, counted from
  the stop itself (a seeded one while locked and one in band search; 32 while locked spread
  over a ref_tick period; one 0.01 ns after a level change of ref_tick and one ahead of one,
  where the plant's reference chain, counting on for 2.0 ns after the stop as the transistors
  do, completes that level change: the last gave the worst, 14.16, at c7a30d2, where the 32
  gave 10.25 to 14 and the one after a level change 13.61). The earlier case's one stop phase
  gave 12.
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

From the lock runs of the CI run of 9dded0c (`/usr/bin/time -v bash .ci/run` in a fresh clone,
2026-12-22): band search ending on the nearer code of its bracket, the injection code 48; the
closed loop with the phase sampler on transistors, the logic's supply current drawn by its load
model (the routed logic of 70ce440) on the logic's own pin vddl, the incoming clock running
from time 0 in both of the bench's decks, the lean deck at 1/50 of a clock period and the
closed loop at 1/40, and the project's row slow_preset_-1_steps_50 with both at 1/50.
Generated by `python3 benches/lock_table.py RUN_FOLDER...` and `python3 benches/lock_table.py
--start RUN_FOLDER...` from the runs' lock_summary.json files:

| run folder | corner | preset | band-search code | preset code | amp code | starting error (deg) | cycles_to_lock | cycles_to_flag | spur_dbc | total_mw | quadrature error (deg) | cycles run | core-minutes | source |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_preset_-1 | fast | -1 | 23 | 22 | 15 | 142.6 (1 made again for its aim) | 1 | 22 | -56.2 | 24.74 | 3.37 | 30 | 12.9 | schematic, cap_bank extracted |
| fast_preset_1 | fast | +1 | 23 | 24 | 15 | 144.8 (1 made again for its aim) | 2 | 23 | -56.3 | 24.75 | 8.64 | 30 | 13.3 | schematic, cap_bank extracted |
| slow_preset_-1 | slow | -1 | 5 | 4 | 57 | 149.4 | 2 | 22 | -58.0 | 24.53 | 9.28 | 30 | 13.1 | schematic, cap_bank extracted |
| slow_preset_-1_steps_50 | slow | -1 | 5 | 4 | 57 | -141.4 | 3 | 22 | -57.6 | 24.53 | 10.78 | 30 | 14.5 | schematic, cap_bank extracted |
| slow_preset_1 | slow | +1 | 5 | 6 | 57 | 136.4 (1 made again for its aim) | 3 | 22 | -59.0 | 24.54 | 9.06 | 30 | 13.3 | schematic, cap_bank extracted |
| tt_preset_-1 | tt | -1 | 13 | 12 | 30 | -126.8 | 3 | 22 | -56.5 | 23.51 | 10.42 | 30 | 12.4 | schematic, cap_bank extracted |
| tt_preset_-1_qinj_1 | tt | -1 | 13 | 12 | 30 | 160.8 | 2 | 22 | -55.9 | 27.36 | 0.20 | 30 | 12.6 | schematic, cap_bank extracted |
| tt_preset_1 | tt | +1 | 13 | 14 | 30 | -156.5 | 2 | 22 | -56.9 | 23.52 | 5.33 | 30 | 12.2 | schematic, cap_bank extracted |
| tt_preset_1_qinj_1 | tt | +1 | 13 | 14 | 30 | 137.2 | 2 | 23 | -56.4 | 27.36 | 0.09 | 30 | 12.3 | schematic, cap_bank extracted |

| run folder | corner | preset | release | clock phase at 0 (deg) | predicted / measured starting error (deg) | flag held (cycles) | preset check (steps) | gated pull, at most (MHz) | +-109.375 MHz sideband (dBc) | load model (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_preset_-1 | fast | -1 | first edge, 1 made again | 125.5 | 143.6 / 142.6 | 8.1 | +0.05 | 22: 0.37; 23: 0.37 | -69.4 | 3.518 |
| fast_preset_1 | fast | +1 | first edge, 1 made again | 249.5 | 146.1 / 144.8 | 8.0 | +0.14 | 22: 0.37; 23: 0.37; 24: 0.37 | -70.2 | 3.509 |
| slow_preset_-1 | slow | -1 | first edge, 1 waited | 0.0 | 149.7 / 149.4 | 8.1 | +0.02 | 4: 0.47; 5: 0.47 | -74.2 | 2.870 |
| slow_preset_-1_steps_50 | slow | -1 | first edge | 0.0 | -139.4 / -141.4 | 8.1 | +0.02 | 4: 0.47; 5: 0.47 | -72.9 | 2.878 |
| slow_preset_1 | slow | +1 | first edge, 1 made again | 204.8 | 138.6 / 136.4 | 8.1 | +0.18 | 4: 0.47; 5: 0.47; 6: 0.55 | -74.8 | 2.878 |
| tt_preset_-1 | tt | -1 | first edge | 0.0 | -126.3 / -126.8 | 8.1 | +0.27 | 12: 0.41; 13: 0.41; 14: 0.41 | -70.4 | 3.190 |
| tt_preset_-1_qinj_1 | tt | -1 | first edge | 0.0 | 160.3 / 160.8 | 8.1 | +0.26 | 12: 0.21; 13: 0.21; 14: 0.21 | -69.9 | 3.182 |
| tt_preset_1 | tt | +1 | first edge | 0.0 | -153.4 / -156.5 | 8.1 | +0.02 | 13: 0.41; 14: 0.41 | -71.8 | 3.182 |
| tt_preset_1_qinj_1 | tt | +1 | first edge | 0.0 | 139.9 / 137.2 | 8.0 | +0.00 | 13: 0.21; 14: 0.21 | -71.4 | 3.182 |

*Release*: the clk_ctl edge after which the reset was released (the chain's first after 32
oscillator periods, and how many it waited past it), and whether the run was made again from
time 0 with the clock's phase there set, when neither edge predicted 120 to 170 degrees.
*Preset check*: the preset code's free-running frequency in the closed loop, in bank steps from
one step off the band-search code's on the lean deck (the bracket's step; within 0.5 asked);
-0.00 to +0.27 here, the bank's curvature between the codes and the two decks' steps.
*Gated pull*: the most that the running clock shifts the free-running frequency with injection
gated, at the bracket's two codes and the preset code (docs/results/lock.md, section The gated
pull): 0.41 / 0.47 / 0.37 MHz at tt / slow / fast in the base mode, where slow's band-search
code 5 ran 0.6 MHz from the clock: the pull there is as large as the offset, but code 4 lies 35
MHz off, so the nearer code is not in doubt. *+-109.375 MHz sideband*: the larger, over the longest even number
of the locked tail's cycles (a diagnostic; the spur is the 218.75 MHz sideband). *Load model*:
the power that the logic's load model drew, read from the run's meter, left out of the power.

Every lock row is met at every corner: lock in 1 to 3 cycles, the flag at 22 or 23, held 8.0
to 8.1 cycles, the phase sampler's code held from the flag on, no false lock; the spur
**-56.46 / -58.00 / -56.25 dBc** at worst at tt / slow / fast; the power **23.52 mW** at tt in the
base mode and **27.36 mW** in the quadrature-injection mode (23.07 and 26.49 at code 32 in the
CI run of c7a30d2: the injecting DACs' 0.38 mA more each). Band search ends on code 13 at tt
(7.0078 GHz on the lean deck, 7.8 MHz above the clock; code 14 18.2 MHz below), 5 at slow
(0.6 MHz below; code 4 35.4 MHz above) and 23 at fast (8.9 MHz below; code 22 13.7 MHz
above), so the presets start 13.7 to 36.3 MHz from the clock, where at c7a30d2 slow's preset
-1 started from code 3, some 70 MHz above it. At slow, preset -1, both decks at 1/50 (the row
lock_time_slow_step50): 3 cycles, flag 22. The measured starting error lay within 3.1 degrees
of the predicted one in every run; no start came under 90 and no run was rerun for it. Each
run 12.2 to 14.5 core-minutes, 30 comparison cycles after enable. The locked fb-to-ref edge
offsets (diagnostic): 1386.0 to 3814.6 ps over the nine runs. qmon_en did not change in any
run. At 80 steps a clock period in both decks (the working tree of 70ce440, outside CI) every
corner and both presets lock in 1 or 2 cycles, flag 22 or 23 (docs/results/lock.md, section
The nearer code and the injection code 48).

## Preset margin (bank bench runs at the injection code in use, 48; schematic, cap_bank extracted)

The lock rows start the closed loop from a bank code one step off the code that band search
ends on (presets -1 and +1; section Operating conditions, closed-loop start). Band search ends
on the nearer of its bracket's two codes c and c + 1 (f(c) > F >= f(c + 1)), by the phase
sampler's travel at each (rtl/dlf_bank.sv). The preset margin is the worst detuning of such a
preset code from the clock, over presets -1 and +1 and over every code that band search can
end on (a neighbour check's vote within 14 MHz of the clock either way, the nearer code
within the travel's 2 MHz either way), as a share of the bank bench's half injection lock
range at the code in use: once with the clock at 7.0 GHz, once with the clock anywhere in the
band that the bank covers, 6.85 to 7.15 GHz (a clock moved along the bank, as another die or
temperature within the corner puts it). **The design aims at most 0.8 at every corner** (a
design aim, not a row of the specification). `python3 benches/preset_margin.py RUN_FOLDERS` on
the run folders of `signoff sim signoff/iresclk.toml bank --corner C -j 1` on copies of
ecdae2c with the bank bench's injection code at 48, the code in use now (the bank bench holds
no logic, so its runs are the present design's; 2026-12-22):

| figure | tt | slow | fast |
|---|---|---|---|
| half injection lock range at the code in use (inj_code 48), the smallest of the three in-band codes | 114.67 MHz | 91.26 MHz | 141.35 MHz |
| bank_step; spare codes below / above the band | 0.2989; 13 / 9 | 0.4282; 22 / 1 | 0.2173; 3 / 18 |
| band search ends on, the clock at 7.0 GHz | 13 | 5 | 22 or 23 |
| preset margin, the clock at 7.0 GHz (at most 0.8 aimed) | 0.35 (40.15 MHz) | 0.39 (35.35 MHz) | 0.26 (36.95 MHz) |
| preset margin, the clock anywhere in the band (at most 0.8 aimed) | 0.47 (54.32 MHz) | 0.65 (59.27 MHz) | 0.33 (47.00 MHz) |

**Met at every corner.** The worst in the band is at slow, preset -1 from code 1 with the clock
at 7.123 GHz, 21 MHz below code 1 and 18 MHz above code 2, within the travel's resolution of
the middle of the bracket, so that the search may end on code 1 and its preset -1 lies a step
and 21 MHz above the clock. The lock range is not symmetric about the free-running frequency:
at slow, code 4, injection code 32 it was 60.3 MHz with the clock below the oscillator (the
side a preset -1 needs) and 74.4 MHz with it above, against the bank bench's 72.56 MHz from its
symmetric fit (docs/failures/band-search-preset-beyond-lock-range-at-slow.md); a side 17 %
narrower than the fit puts slow's worst at 0.78.

How it came to this (the same command; schematic, cap_bank extracted):

| design | half lock range, tt / slow / fast | preset margin at the clock | anywhere |
|---|---|---|---|
| band search ending on c, injection code 32 (c665453; "anywhere" then the window that lets the search end on the clock's codes) | 91.35 / 72.56 / 109.83 MHz | 0.72 / **1.02** / 0.60 | 0.79 / **1.22** / 0.60 |
| band search ending on c, injection code 48 (slow only, a copy of c665453) | - / 91.26 MHz / - | - / **0.81** / - | - / **0.97** / - |
| the nearer code, injection code 32 (the CI run of c7a30d2's bank runs; anywhere in the band) | 91.35 / 72.56 / 109.83 MHz | 0.44 / 0.49 / 0.34 | 0.59 / **0.82** / 0.43 |
| the nearer code, injection code 48 (in use) | 114.67 / 91.26 / 141.35 MHz | 0.35 / 0.39 / 0.26 | 0.47 / 0.65 / 0.33 |

Neither change alone brings slow within 0.8 with the clock anywhere in the band; copies at
injection codes 56 and 63 gave 99.34 and 105.78 MHz at slow, and 48 leaves the register 15
codes above the code in use. The closed loop at these codes: section Lock runs and
docs/results/lock.md.

## The logic's supply pin vddl (lock runs of 6d442d1; schematic, cap_bank extracted)

Since commit 6d442d1 the logic's rail vddl is an IP supply pin of its own, behind its own bond
wire (benches/loop.py: the source vsup_l, 0.15 ohm and 1 nH, counted in the supply power), and
nothing joins it to vddd on the die. Its decoupling (analog/iresclk_top.spice, whose header
gives the sizing): 800 pF of kit thin-oxide NMOS direct and 400 pF behind a kit rsil of 1.0
ohm at tt (1.45 at slow, 0.69 at fast), 1.2 nF in all; the vddl and vss bonds' 1.5 nH then
resonate near 119 MHz, damped, below the 218.75 MHz line. The size came from the supply
network alone (`python3 benches/supply_network.py --devices` at commit 74a0e76: ideal R, L and C at tt, the logic's current file as a source harmonic
by harmonic, no transistor): the 400 pF of the strap's design on its own pin
would have resonated at 205 MHz, with 34 mV of vddl ripple and 16 to 17 mV on vddd and vdd at
218.75 MHz through the shared ground bond (11.5, 8.4 and 4.0 mV with the strap), so it was not
run; 1.2 nF gives 4.2 mV on vddl, 2.0 and 2.2 mV on vddd and vdd. Its area: section Area.

Runs: `signoff sim -j 1 --out build/vddl/CORNER signoff/iresclk.toml lock --corner CORNER` at
commit 6d442d1, 2026-12-21, the three corners side by side, each running the rows' presets -1
and +1 in turn (and the quadrature-injection mode's rows, which stop at once): **schematic,
cap_bank extracted**, the logic's current drawn by its load model on vddl (section Operating
conditions). The ±109.375 MHz sidebands (half the comparison rate, clk_ctl's rate), a
diagnostic and not a row, from the same runs with no new simulation: `python3
benches/lock_sidebands.py RUN_FOLDER...` at commit 4eaaf39 (measure.sidebands: the far lane
tap of I+, Hann-windowed over the longest even number of comparison cycles of the locked tail,
ending at its end: 28 cycles, 14 periods of 109.375 MHz, or 26 where the tail held 27).

| corner | preset | cycles to lock | cycles to flag | spur (dBc) | spur in the CI run of 0068089 (dBc) | ±109.375 MHz sidebands, lower / upper (dBc) | vddl - vss over the window, lowest / highest (V) | vddl's line at 218.75 / 109.375 MHz (mV) | vss at 218.75 MHz (mV) | power (mW) | load model (mW) | core-minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1 | 2 | 22 | -58.33 | -52.4 | -70.8 / -89.3 | 1.188 / 1.203 | 4.26 / 1.00 | 1.64 | 20.244 | 2.896 | 30.2 |
| tt | +1 | 3 | 23 | -57.79 | -52.6 | -71.3 / -87.5 | 1.188 / 1.203 | 4.24 / 1.04 | 1.65 | 20.239 | 2.904 | 30.3 |
| slow | -1 | 2 | 22 | -59.94 | -57.0 | -77.9 / -78.3 | 1.128 / 1.143 | 4.60 / 0.82 | 1.74 | 21.695 | 2.612 | 30.9 |
| slow | +1 | 3 | 23 | -59.62 | -57.9 | -76.9 / -79.7 | 1.128 / 1.143 | 4.59 / 0.78 | 1.74 | 21.692 | 2.619 | 30.7 |
| fast | -1 | 2 | 22 | -57.70 | -49.4 | -69.7 / -88.4 | 1.248 / 1.263 | 4.06 / 1.11 | 1.57 | 20.882 | 3.195 | 30.4 |
| fast | +1 | 2 | 22 | -57.49 | -49.1 | -68.1 / -83.0 | 1.248 / 1.263 | 4.05 / 1.03 | 1.56 | 20.881 | 3.194 | 29.9 |

The spur, the rows' worst at each corner: **-57.79 / -59.62 / -57.49 dBc** at tt / slow / fast
(the CI run of 0068089, with the strap: -52.39 / -57.02 / -49.07), so -55 dBc or better at
every corner and preset, 2.5 dB to spare at the worst (fast, preset +1); the rows spur (at most
-40) and spur_stretch (at most -45) are met in these runs. It fell by 5.2 to 5.9 dB at tt, 1.7
to 2.9 at slow and 8.3 to 8.4 at fast. The **±109.375 MHz sidebands** (diagnostic): the larger
of each run -70.8 / -71.3 dBc at tt, -77.9 / -76.9 at slow, -69.7 / -68.1 at fast (preset -1 /
+1), so -68.1 dBc at worst, at least 10.6 dB under the same run's spur; the lower sideband is
the larger in every run (at slow the two lie within 0.4 and 2.8 dB). The one run of the strap's design whose waveforms are at hand, the point between the
corners of docs/results/lock.md (tt process, 1.17 V, 85 C, preset -1, commit ec5b36a), reads
-78.6 / -89.5 dBc there with the same command, against -70.8 / -71.3 dBc at tt now: the
half-rate sidebands rose by some 7 to 8 dB, most likely since the vddl bond loop's resonance near 119 MHz now lies next to 109.375 MHz (the supply
network's calculation puts 1.1 mA of the file's 0.32 mA line in the ground bond there, 0.4 mA with the
strap); no row limits them. The other figures of these runs against the CI run of 0068089:
the same codes, lock and flag counts (2 or 3, and 22 or 23 cycles), flag held 8.0 to 8.1 cycles,
osc_ph held from the flag on (span 0), starting errors 112.5 to 118.7 degrees, preset checks
within 0.19 steps; the power 0.03 mW higher at tt (20.244 against 20.21), the same at slow and
0.10 mW higher at fast: the gate leakage of the larger decoupling, 0.042 / 0.015 / 0.115 mA for
the 1.2 nF at tt / slow / fast from an .op of its units alone at each corner (the same
command) (a third of that
for the 400 pF before), which the power counts; the load model's power, left out of it, 2.61
to 3.20 mW. The rail measured
in the runs matches that calculation: vddl's 218.75 MHz line 4.05 to 4.60 mV (4.2
calculated at tt), vss's 1.56 to 1.74 mV (1.7); in the strap's run at the point between the
corners 10.7 and 2.6 mV (11.5 and 3.1 calculated at tt). The droop: vddl - vss 12 mV under
its supply at the lowest, 15 mV peak to peak, at every corner. Each run: one ngspice process
on one thread, 29.9 to 30.9 core-minutes (31.1 to 32.4 minutes of wall time, three at once on
a machine shared with other runs). The locked fb-to-ref edge offsets (diagnostic): 1354.1 /
1653.9 ps at tt, 1776.2 / 1797.7 at slow, 2642.1 / 2795.2 at fast (1213.7 / 1656.9, 2062.4 /
2226.6 and 2922.1 / 3073.5 in the CI run of 0068089).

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
The sections Injection path and The quadrature split are of the present injection path (commit
c665453's design), from runs of 2026-12-21 that each names.

### Tanks and bank (benches/bank.py; docs/results/bank.md)

From the bank bench of the sign-off run of f6cac44 (schematic, cap_bank extracted; run folders
build/signoff/iresclk/spec/bank/CORNER of the f6cac44 clone; the CI runs of 2eda9bd, 866f7af
and 0068089 gave the same row figures):

| figure | tt | slow | fast |
|---|---|---|---|
| amplitude code the amplitude loop settles to (bank code 16) | 30 | 57 | 15 |
| free-running frequency, code 0 / 31 | 7.432 / 6.550 GHz | 7.184 / 6.276 GHz | 7.665 / 6.808 GHz |
| largest in-band step | 34.03 MHz | 38.47 MHz | 30.46 MHz |
| smallest half injection lock range (inj_code 32) at the in-band codes | 90.5 MHz | 76.0 MHz | 106.7 MHz |

The lock range in this table is of the design before the split (the injection pair on the pins,
its gated short switch 24 um). On the present injection path (each pair behind its ppf_buf,
the buffer off while its pair is gated, the gated pair's short switch 8 um), the bank bench at
commit c665453 (`signoff sim signoff/iresclk.toml bank --corner C -j 1`; schematic, cap_bank
extracted): half lock range 91.35 / 72.56 / 109.83 MHz at tt / slow / fast, bank_step 0.3751 /
0.5385 / 0.2796, spare codes below / above the band 13 / 9, 22 / 1, 3 / 18 (76.1 / 58.9 / 94.6
MHz in the CI run of de5c45f, the 64 um short behind a buffer that ran through band search).
At the injection code in use now, 48 (the same command on copies of ecdae2c with the bank
bench's code at 48; the bank bench holds no logic): 118.86 / 91.26 / 141.35 MHz, bank_step
0.2989 / 0.4282 / 0.2173, the same spare codes. Its preset margin: section Preset margin.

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

Start-up margin (`python3 benches/blocks/qosc_margin.py`, commit dd784bb, 2026-12-21;
schematic, cap_bank extracted): the core's small-signal negative conductance in the wanted
mode against the loaded tank's loss (AC runs at each corner: coil, bank, wires and lane loads,
the injection pairs gated, peak detectors, buffers), at bank codes 31 / 16 / 0:

| amplitude code | tt | slow | fast |
|---|---|---|---|
| 28 (reset) | 2.18 / 2.41 / 2.77 | **1.19 / 1.33 / 1.54** | 3.74 / 4.09 / 4.64 |
| in use (30 / 57 / 15) | 2.27 / 2.51 / 2.88 | 1.69 / 1.89 / 2.18 | 2.62 / 2.87 / 3.26 |

**At slow and the reset code the margin is under 1.5** (87 % of the tank's loss is the coil,
whose resistance is 1.37 times higher at 125 C; the specification fixes its Q at 10). What
would raise it (a higher reset code, a wider core with the coil re-centred, the reset bank
code at 0) is in docs/failures/qosc-startup-margin-at-slow.md; none is done. Start-ups from
rest under the kit's mismatch models (`make startup`, benches/startup.py, seeds 1 to 20 a
case, amplitude code 28, injection gated; runs of e1cf9f2 to 4894ca5): slow, bank codes 0 /
16 / 31 without the tanks' other loads, 60 of 60 settled in the wanted mode, 90 % amplitude
within 6.0 / 10.3 / 19.6 ns at most; slow, bank code 31 with the loads, 13 of 13 judged starts
settled within 22.6 ns, one (seed 14) not settled at 45 ns and **not judged** (its longer run
not made), seeds 15 to 20 **not run**; tt and fast, bank code 31, 20 of 20 each, within 4.3
and 2.7 ns; none in the wrong mode (docs/results/osc.md).

### Injection path (benches/blocks/inj_tb.py)

Each tank has an `inj_pair` (MA/MB sg13_lv_nmos w=16u l=0.13u ng=8) with its own `inj_dac` at
the same code (in use: 48, inj_code's reset value; the table's codes 16, 32 and 63 sweep the
DAC), AC-coupled (kit MIM, gates biased from vdd through rhigh while injecting) from
its own `ppf_buf`, so that the DAC's legs stay saturated; `en` low holds the gates and the tail
at 0.3 vdd (a switched rhigh divider; within the kit's 1.6 V against the tank's peaks) and
shorts the gates (MSH, sg13_lv_nmos w=8u l=0.13u ng=4). The I pair's en is inj_en, the Q pair's
qen = inj_en AND qinj: in the base mode the Q pair is gated, its DAC holding its tail in the I
pair's gated state. Each pair's ppf_buf has a tail switch on the same enable, so that a gated
pair's buffer is off and the pair's gates see (almost) no clock: 0.030 / 0.030 / 0.032 V peak
differential at the buffer's output against 0.53 / 0.48 / 0.54 V on (tt / slow / fast).
Schematic, cap_bank extracted: `python3 benches/blocks/inj_tb.py --corner tt slow fast`,
2026-12-21, commit 45eee90 (the pair's clock through its ppf_buf from the pins, as the top has
it in the base mode, its drains held at vdd), a run folder a corner; the locked figures from
`python3 benches/blocks/stress_tb.py --corner C` (state locked, its centre run), commit
45eee90 (again at 3656685 at every corner, the same netlists: the same figures); the turn-on
from `python3 benches/blocks/inj_tb.py --turnon`, commit c665453. From analog/inj_pair.spice's
header:

| figure | tt | slow | fast |
|---|---|---|---|
| DAC current, code 16 / 32 / 63 | 0.391 / 0.778 / 1.508 mA | 0.378 / 0.751 / 1.448 mA | 0.436 / 0.867 / 1.680 mA |
| first harmonic of the injected differential current, code 32, drains held at vdd | **1.110 mA** | **1.000 mA** | **1.241 mA** |
| the gates' first harmonic, code 32, peak differential | 0.448 V | 0.412 V | 0.451 V |
| the same current on the locked tank, at the centre of the lock range (stress bench, state locked) | 0.754 mA | 0.535 mA | 0.920 mA |
| **residual injection at 7 GHz with inj_en low, as % of code 32's** (at most 2 % asked) | **0.384 %** | **0.538 %** | **0.283 %** |
| gated bias (gates and tail) | 0.369 V | 0.353 V | 0.387 V |
| after inj_en rises: the injected first harmonic within 5 % (inj_dac's own turn-on sets it) | 4.86 ns | 7.43 ns | 3.71 ns |
| the pair's differential load at 7 GHz, injecting (code 48, in use; `inj_tb.py` on the working tree of 70ce440) / the dummy (en high, no current) | 6.82 fF, 4.47 kohm / 6.13 fF | 6.72 fF, 5.03 kohm / 6.14 fF | 6.95 fF, 3.94 kohm / 6.14 fF |

Locked, the conducting device leaves saturation for about a quarter of the cycle (25 / 27 / 25
% of it, 43 / 41 / 44 % of its charge; Vgd up to 0.752 / 0.762 / 0.729 V; the tail 0.535 /
0.465 / 0.600 V or more), which puts the fundamental on the tank about 32 / 46 / 26 % below the
drains-held figure. The gates at 0.85 vdd while injecting halved the triode share but narrowed
the lock range at tt from 82.74 to 75.97 MHz (half range, commit 0b87536), so they stay at vdd.
The bank bench's half lock range on this path: 118.86 / 91.26 / 141.35 MHz at the injection
code in use, 48 (91.35 / 72.56 / 109.83 MHz at code 32, commit c665453; section Preset margin).

The short switch's history: 24 um while the gated pair's gates sat at vss (commit a1e033e);
64 um from commit d81503a, when the gated bias went to 0.3 vdd (within the rating) and the
switch, its channel at 0.3 vdd, had to hold off the clock on the gated pair's gates (from the
pins, then, after the split, from a buffer that ran through band search); its junctions on the
gates cost drive while injecting (the same inj_tb run behind the buffer: 0.995 / 0.856 / 1.128
mA, 0.350 / 0.318 / 0.357 V at the gates, the sweep at 5dfbb9b; the gated residual 1.15 / 1.87
/ 0.72 % at d81503a, the pair on the pins) and, with the buffer's own drive, the lock range fell
to 76.1 / 58.9 / 94.6 MHz in the CI run of de5c45f; 8 um since the buffer is off while its pair
is gated (c665453; the sweep of 8 to 32 um in analog/inj_pair.spice's header). The figures of
the pair on the pins with the 64 um short (d81503a: 1.029 / 0.973 / 1.138 mA drains held,
residual 1.146 / 1.873 / 0.717 %) are on the results page "Device stress: results" as history.
Results page "The quadrature-injection mode's injection path: results", section The present
design.

### The quadrature split (benches/blocks/ppf_tb.py; docs/results/ppf.md)

The quadrature-injection mode's path: `ref_ppf`, one passive RC-CR stage a side (kit rppd
4u x 3u, about 0.2 kohm, and cap_cmim 8.5u, about 112 fF), whose low-pass (I) and high-pass
(Q) outputs share their denominator and so stay 90 degrees apart for equal loads at every
corner (the corners move only their amplitude ratio, 1.02 / 1.25 / 0.83 at tt / slow / fast;
the CML buffers after it limit that away); then one `ppf_buf` a pair, a CML buffer with a
two-way input (two pairs w=24u l=0.13u on one tail of 50 units, 2.2 mA, rppd loads of about 0.5
kohm; the alt side's gates shorted by MSA, 40 um, while off), with no switch in the 7 GHz path:
the I buffer takes the pins' clock in the base mode and ref_ppf's I in the mode, the Q buffer
ref_ppf's Q in the mode and is off in the base mode. Each buffer's tail switch (MTS, w=96u
l=0.13u ng=48, in series with the tail; port en) is on its pair's enable, the I buffer's on
inj_en, the Q buffer's on qen: a buffer is off while its pair is gated (band search, loss of
reference, the Q buffer in the base mode), and its gate bias does not follow en, so it turns on
within half a nanosecond. Schematic (the deck holds no tank and no bank), 10 mismatch seeds a
corner (the worst with its sign; nominal devices in brackets): `python3
benches/blocks/ppf_tb.py --corner tt slow fast --samples 10 -j 2`, 2026-12-21, commit 95b3797
(the design of c665453), as analog/ppf_buf.spice's header gives it; the amplitude error and the
impedance from the same bench with `--samples 1 -j 1` at commit 3656685 (the same netlists):

| figure | tt | slow | fast |
|---|---|---|---|
| quadrature error of the split at the pairs' gates | **-1.08 deg** (-0.51) | **-1.46 deg** (-0.72) | **-1.28 deg** (-0.65) |
| amplitude error of the split at the pairs' gates, nominal | +1.5 % | +20.4 % | -15.0 % |
| the mode's injected first harmonic, I / Q pair, nominal | 0.81 / 0.82 mA | 0.60 / 0.70 mA | 0.99 / 0.88 mA |
| base mode: the I pair's injected first harmonic through the ppf_buf / the same pair on the pins directly | 1.120 / 1.084 mA | **1.007 / 1.030 mA** | 1.255 / 1.197 mA |
| input impedance at 7 GHz, differential, as ref_p/ref_n see it (the 50 ohm source left out): base mode | 124.5 - j164.3 ohm (about 341 ohm parallel 88 fF) | 337 ohm parallel 81 fF | 358 ohm parallel 94 fF |
| the same, quadrature-injection mode | 34.0 - j98.6 ohm (about 320 ohm parallel 206 fF) | 275 ohm parallel 214 fF | 357 ohm parallel 196 fF |
| a buffer's supply current, off (en low) / the I buffer's, on (`inj_tb.py --turnon`, c665453) | 0.023 / 2.153 mA | 0.022 / 1.980 mA | 0.027 / 2.432 mA |
| after inj_en rises: the buffer's current / the injected first harmonic within 5 % (the same run) | 0.29 / 4.86 ns | 0.43 / 7.43 ns | 2.14 / 3.71 ns |

About -0.5 to -0.7 degrees of the split's quadrature error is systematic: the I buffer's
off side (the pins' clock, its gates shorted) still passes a little of the clock. The base
mode's drive at slow is 0.7 % below the design before the split (1.007 against 1.014 mA, the
pair on the pins with its 24 um short; 4.8 % below at commit 857d7b7, the buffer always on);
the lock range at slow 4.5 % below (72.56 against 75.99 MHz; section Tanks and bank); at tt
and fast both are higher. The injected harmonic settles no later than with the buffer held on
through band search (5.57 / 8.00 / 4.29 ns, `--turnon --buffer-on`): inj_dac's own turn-on sets
it. **The source sees a different load in the base mode** than before the split: the pins
carried the injection pair's coupling and the reference chain's buffer, about 10 kohm parallel
19 fF; now ref_ppf hangs on them in both modes, and the pins carry 0.41 V peak differential
instead of 0.54 V from the 50 ohm source (the reference chain's buffer sees that smaller swing
too; its delay against the oscillator chain was not measured again). The quadrature bench
(rows quadrature_error_qinj and its stretch row) was not run on this design; in the CI run of
de5c45f (64 um short, the buffer running through band search) it gave 1.536 / 2.015 / 1.261
degrees (at most 4; stretch 1.5). Figures of the split as first built (commit 857d7b7: the
buffer always on, the gated pair's 24 um short; quadrature at the gates -0.933 / -1.264 /
-1.241 degrees, base-mode drive 1.088 / 0.965 / 1.223 mA): docs/results/ppf.md, section
History. Devices of the path in iresclk_analog: 54 MOS (two ppf_buf of 15, the Q pair's
inj_dac of 16, a kit and2 and an inverter), 34 kit resistors and capacitors.

### Bias (benches/blocks/bias_tb.py; docs/results/bias.md)

bias_cgm's core devices MN1 and MN2 are series-parallel composites of the 2u x 0.26u unit (36
and 144 units: 6 in series of 6, and of 24), so that the current moves over the corners as the
unit's does; RS is rppd in series with rsil, for the temperature behaviour; the PMOS mirrors
12u/1.5u. Schematic, outside signoff, 2026-12-21; bias_cgm of be78aee, `python3
benches/blocks/bias_tb.py --part bias startup psrr mm --seeds 50` at b849b01 (part mmsu, 10
seeds: 52680e3).

| figure | tt | slow | fast |
|---|---|---|---|
| output current in a receiving unit (each of ib_osc, ib_inj, ib_cml, ib_pk, ib_mon) | 50.12 uA | 49.70 uA | 54.40 uA |
| supply current, en high | 0.399 mA | 0.398 mA | 0.431 mA |
| outputs within 2 %: after a 20 ns supply ramp / after en | 109 / 98 ns | 130 / 121 ns | 92 / 80 ns |
| supply rejection, DC / 10 MHz / 100 MHz / 1 GHz | 26 / 37 / 34 / 5.3 %/V | 45 / 48 / 31 / 4.0 %/V | 20 / 32 / 37 / 6.8 %/V |
| mismatch, 50 seeds, 1 sigma / mean: ib_osc as its leg delivers it (5.64 / 4.39 / 6.15 % before) | 1.30 % | 1.07 % | 1.43 % |
| the same in a receiving unit without mismatch of its own / in a one-unit receiver with mismatch | 4.30 / 5.40 % | 3.46 / 4.41 % | 4.80 / 5.99 % |
| start-up under mismatch, 10 seeds: worst settling after a 20 ns ramp | 116 ns | 137 ns | 98 ns |

The spread that a receiving block sees is now set by the output diodes (single units, kept so
that each matches its receiving block's unit): 3.3 to 4.6 % of it. A diode of M parallel units
carrying M x 50 uA would halve it for M = 4 on ib_osc at about 0.18 mW more; not done.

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

Frequency margin (schematic, `python3 benches/blocks/div_margin.py`, 2026-12-21, commits
f8f19b1 and ed10f62, `make div-margin`; docs/results/div.md, section Frequency margin by
bisection): the input frequency at which each whole chain stops counting right (fb and ref
/32, clk_ctl /64, ref_tick /256, over 640 input cycles after 120), by bisection on a 50 MHz
grid. The oscillator chain runs from the tank stand-in at code 0's swing (0.536 / 0.565 /
0.498 V peak a side); the reference chain from the incoming clock's source.

| figure | tt | slow | fast |
|---|---|---|---|
| 1.1 x code 0's free-running frequency (the target) | 8.175 GHz | 7.902 GHz | 8.431 GHz |
| oscillator chain divides to / fails at | at least 10.80 GHz (fails at 13.40; not narrowed) | 8.35 / 8.40 GHz (the same at the lowest swing in use, 0.440 V) | 11.95 / 12.00 GHz |
| reference chain divides to / fails at | not run | 8.20 / 8.25 GHz | not run |
| margin over the target, oscillator / reference chain | at least +32.1 % / not run | +5.7 % / +3.8 % | +41.7 % / not run |
| low end | not run | both chains count right at 5.0 GHz | not run |

At slow the chain fails first in cml2cmos (its output reaches 0.98 V of 1.14 V, duty cycle
0.45), after which the first tspc_div2 misses an edge in every third period.

With cml2cmos's gated output stage (ref_det's enable in the reference chain, the supply in the
oscillator chain; docs/results/div.md, section With the gated output stage, `--only
chain,margin`, 2026-12-22): both chains count right at 7.0 GHz, at the margin points above and
(the oscillator chain) at 6.0 GHz at every corner; cml2cmos's duty cycle into the first
tspc_div2 0.505 / 0.507 / 0.500 (tt / slow / fast, the oscillator chain) against 0.501 / 0.502
/ 0.497 before, its delay 1.1 to 1.5 ps longer in both chains, the chains' mismatch -0.74 /
-1.80 / -0.61 ps. The bisection above was not run again on it.

At the range's crossings (the project's row chains_divide, benches/chains.py: both chains on
bias_cgm with every load, the package and the decoupling, 192 input cycles at 7.0 GHz counted;
schematic; docs/results/div.md, section The range's crossings): **0 wrong periods at each of the
twelve crossings** of tt, ss and ff with 1.14 / 1.26 V and -40 / 125 C (`signoff sim
signoff/iresclk.toml chains` at 938dc23). cml2cmos's input is a current-biased push-pull stage 0
on four unit currents of ib (analog/cml2cmos.spice): the self-biased inverters behind it carry
11.9 uA a 3u/6u stage at ss, 1.14 V, -40 C (44.4 at the slow corner), too little for 3.5 GHz,
and with the converter before stage 0 that crossing read 108 wrong or missing periods
(docs/failures/vertex-ss-cold-low-supply-chains-stall.md). The same deck at other frequencies
(scratch runs): 0 wrong at 8.3 GHz (tt), 8.0 and 8.2 GHz (slow), 8.6 GHz (fast), 6.0 GHz (slow,
fast); at ss, 1.14 V, -40 C 0 at 7.7 GHz and 84 at 7.9 GHz, below the 1.1 times the highest
code's frequency that the margin asks at the corners (that code's frequency at that crossing
was not measured). cml2cmos draws 0.744 mA at tt at DC (0.5 mA of it stage 0 and its bias), two
chains 0.85 mA more than before at tt, estimated from the cells' currents.

### Loss of reference on the chip (benches/ref_stop.py, benches/blocks/ref_det_tb.py; docs/results/ref_stop.md)

Schematic. The reference chain stops counting when the incoming clock does: ref_det, a
presence detector on the pins (an AC-coupled class-C rectifier against a replica of itself at
rest, continuous-time), enables cml2cmos's output stage, a NAND2, which otherwise holds the
TSPC counter's clock at the rail; the oscillator chain keeps the same stage with its enable on
the supply. Without it the chain counted on after a stop at cml_div2's free-running rate and
lor never rose (docs/failures/ref-chain-runs-on-after-a-stop.md). The row ref_stop_ticks of
signoff/iresclk.toml (the project's own row: ref_tick's level changes from 20 ns after the
stop to 80 ns after it, at most 0; the bench refstop, the chain as iresclk_analog wires it, the
clock through its 50 ohm stopping to the common mode or held at its last levels; its runs in
the CI run of c7a30d2, and ref_det alone by benches/blocks/ref_det_tb.py on 666346f's ref_det):

| figure | tt | slow | fast |
|---|---|---|---|
| ref_tick level changes after the stop, to the common mode / held (row ref_stop_ticks) | 0 / 0 | 0 / 0 | 0 / 0 |
| the same on the chain before ref_det (commit 9307b6a) | 4 / 4 | 4 / 4 | 4 / 4 |
| ref_det's ok falls after the stop, to the common mode / held | 1.517 / 1.889 ns | 1.474 / 1.842 ns | 1.396 / 1.710 ns |
| ok rises at a clock amplitude (V peak a side, of 0.25 V) | 0.101 | 0.125 (0.117 to 0.132 over 8 mismatch samples) | 0.087 |
| ref_det's current at rest | 0.117 mA | 0.111 mA | 0.126 mA |
| its input capacitance a side at 7 GHz | 12.6 fF | 12.5 fF | 13.0 fF |

The logic then flags the stop: its bench (row lor_flag, on the model's plant, whose chain now
counts on for 2.0 ns after a stop as the transistors do) gives the worst of 36 stops while
locked and in band search, spread over a ref_tick period and aimed at its level changes; the
same logic gave 12 cycles at the one stop phase of its earlier case. The chains' counts,
duty cycles and delays with the gated stage: section Divider chains.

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
| gain after the swap (DAC codes a degree; design constant 1.32) | 1.316 | 1.322 | 1.373 |
| offset before the swap, swap 0 / swap 1 (degrees) | +1.80 / +2.05 | +7.43 / +7.80 | +0.40 / +0.40 |
| offset after the swap (degrees) | -0.096 | -0.063 | +0.002 |
| DAC step at the summing node | 0.911 mV | 0.896 mV | 0.863 mV |

`python3 benches/blocks/qmon_tb.py --corner C` on the design of the per-state change,
2026-12-23, schematic, nominal devices (1.310 / 1.349 / 1.317 codes a degree before it). The
monitor's two buffers take cml_buf's loads at w=4u l=15.2u (the parameters rlw and rll in
iresclk_top.spice; the chains' buffers keep w=1u l=3.6u); each switching quad's bias resistors
are at four times and its transmission gates at twice their first area; bias_cgm's ib_mon leg,
which both buffers' tails follow, is four units; qmon_dac's step is set for the gain these
leave. Each quad serves one swap state and the monitor reads the buffers' phase difference, so
their mismatch is what the swap cannot take out (docs/results/monitor.md, sections Per-state
mismatch and The buffers' phase mismatch; docs/failures/qmon-per-state-spread-quads-buffers-bias.md,
docs/failures/qmon-buffers-phase-mismatch-read-as-error.md). Over 40 mismatch samples at tt the
signed error after the swap reads mean -+ 3 sigma -1.075 / +1.560 degrees at -6 degrees, -1.134 /
+1.190 at 0 and -1.540 / +1.226 at +6 (the project's row monitor_accuracy_3sigma, limit -+1.5:
**missed** by 0.06 degree, on signoff/pending; +1.712 and -1.726 before), the worst single
reading 1.076 degrees; with 5 samples 0.697 / 0.818 degree at slow / fast (`signoff sim
signoff/iresclk.toml monitor --corner C --samples N`, schematic).
Schematic: the monitor's blocks hold no bank and no coil (tank stand-ins drive its buffers).
`qmon_dac` takes its own reference through its own kit inverters (not the logic's output
levels); the mixer's LO and RF are AC-coupled onto their own gate bias, and its summing node
sits inside the comparator's range at every corner (0.58 to 0.64 V). A reading is
(reading - 62) / 2.64 degrees.

The comparator's clock comes from the IP's own gate qmon_gate (analog/qmon_gate_top.spice, one
kit sg13g2_nor2b_1 inside iresclk_analog): qmon_clk = NOT clk_ctl while qmon_en, low
otherwise, so the comparator decides on clk_ctl's falling edge, half a period after each code
step, and is not clocked while the monitor is idle; iresclk_analog takes qmon_en from the
logic in place of a gated clock. The monitor bench instances the same gate, in its
time-compressed clocking on the bench's own clk. In the CI run of 654b8f5 (schematic) the
row monitor_accuracy's 75 readings (5 mismatch samples at each of five errors and each corner)
were at worst 0.727 / 0.818 / 0.818 degrees at tt / slow / fast, and the project's row
monitor_accuracy_tail's 48 (16 samples at -6, 0 and +6 at tt) 1.197 (limit 1.5 for both); before
the buffers' larger loads the same 48 read 1.576 at worst, three over the limit.

### Phase-domain model (benches/model_bench.py)

Figures of the **model**, fed by block runs on the schematic with cap_bank extracted at each
corner, from `signoff sim signoff/iresclk.toml model --corner CORNER` at commit 92fe315 (tt)
and c6a960c (slow, fast; the same bench code), 2026-12-21; docs/results/model.md gives the
method, the runs before and what changed. Every block run holds the amplitude code that the
amplitude loop settles to, found on the lean deck as the lock bench finds it (30 / 57 / 15
at tt / slow / fast), and every free-running run has the incoming clock running with
injection gated, as band search sees it. The lock range (Adler's equation, fitted to the
locked oscillator's response to a step of the incoming clock down by half a bank step)
179.4 / 145.1 / 210.3 MHz. The locked dynamics at one bank step of detuning are the model's own, with
no fitted pole: Adler's pole 85.7 / 62.9 / 102.6 MHz and the quadrature part (the Q tank's phase
following the injected I tank through the coupling) at 70.1 / 56.9 / 66.9 MHz, weight
0.65 / 1.00 / 0.46 (at slow faster than Adler's pole after the fit's step); the locked noise's corner
76.3 / 56.9 / 90.1 MHz. Added jitter **0.02058 / 0.01801 / 0.01257 ps** (an estimate from device noise;
limit 1.5), against 0.0083 / 0.01132 / 0.006584 ps in the CI run of 0068089: the tail DAC and
the bias now add their I and Q parts with their signs (both tanks' tails hang on their node
icore), 73.5 / 7.1 / 63.4 % of the added jitter's variance, and the injection DAC's noise now acts through
the lock range, low-passed, 13.2 / 53.0 / 15.0 %. Free-running jitter (10 kHz to 100 MHz)
28.96 / 6.13 / 18.80 ps. The row model_agreement is judged on the whole deck's answer to a
90 degree phase step of the incoming clock while locked at 7.0 GHz, which the model was not
fitted to: **4.296 / 1.633 / 0.3875 %** (at most 20; `signoff sim signoff/iresclk.toml compare
--corner CORNER` at commit 5c2a911; the model against the schematic's whole transistor
deck), the worst part each time the settling (4.64 / 5.25 / 3.80 ns on the deck against
4.44 / 5.17 / 3.78 ns on the model, whose return is Adler's equation with the fitted lock
range; with the quadrature part blended into it, the bench's first form at 92fe315 and
c6a960c, 4.272 / 13.37 / 17.38 %). On the step up by half a bank step, the stimulus before, the CI
run of 0068089 read 3.716 / 11.27 / 0.8425 %. The planted fault fault_circuit_model_row (a
copy of 5c2a911 with the patch, `signoff sim ... compare`) reads 34.58 / 27.21 / 34.89 % at tt / slow / fast: missed at every corner.

## Power

In the CI run of eaea916 (2026-12-23, schematic, cap_bank extracted): the row power 24.60 mW at tt (the locked tail less the logic's load model), power_qinj 28.45 mW, and the goal total_power_mw 24.60 + 3.245 = **27.85 mW** (at most 32), met; 23.52 and 26.76 in the run of 654b8f5, before cml2cmos's stage 0 (0.85 mA more in the two chains, estimated from the cells' currents) and bias_cgm's four-unit ib_mon leg (0.15 mA more). The paragraphs below are of the runs they name.

Over the locked tail of the lock bench's runs (every supply pin's source, vddl's own since
commit 6d442d1, the bond wires' loss included, less what the logic's load model drew, read
from the run's meter; **schematic, cap_bank extracted**, the CI run of 460a20c): 20.244 /
20.239 mW at tt (preset -1 / +1), 21.691 / 21.685 at slow, 20.882 / 20.879 at fast; the row
power's worst 20.244 mW at tt, against 32 (20.21 / 21.69 / 20.78 in the CI run of 0068089, with
the logic's rail strapped to vddd; 19.48 / 21.09 / 19.87 in the run of 866f7af, before the
phase sampler). The 0.03 mW more at tt (0.10 at fast) is about the larger decoupling's gate
leakage, 0.042 mA at tt (0.115 at fast; an .op of its units alone at each corner, section The
logic's supply pin vddl; a third of that before). The phase sampler: its taps about 0.165 mA
a divider at tt in three dividers (both chains and the Q tank's dummy), its samplers,
inverters and flops 0.074 mA (docs/results/phase_sampler.md), some 0.7 mW. From the block
benches at tt, before the phase sampler: the two divider chains about 6.6 mW (5.53 mA at
7.0 GHz, div_tb), the oscillator core and tail DAC about 7.9 mW at the code in use (6.310 +
0.237 mA, qosc_tb, cap_bank extracted), the injection DAC at code 32 about 1.0 mW, the
monitor, idle, about 0.22 mW; the rest (bias, peak detectors, the chains' and monitor's
buffers, the Q dummy's divider, detector, comparators, logic output cells, the decoupling's
leakage, bond-wire loss) is the difference, not measured block by block.

On the present injection path (commit c665453's design; no CI run of it yet): the lock bench's
total_mw (`SIGNOFF_PRESET=P signoff sim signoff/iresclk.toml lock --corner C --at preset=P --at
qinj=Q -j 1`; schematic, cap_bank extracted) 23.949 / 23.958 mW at slow (preset -1, commit
45eee90 / preset +1), 23.969 mW at fast (preset -1) and 26.287 mW at tt in the
quadrature-injection mode (preset -1), the last three at commits 95b3797 and fd65c2a (the same
design); the base mode at tt was not run on it (22.91 mW in the CI run of de5c45f, whose I
buffer drew the same current while locked). Against the CI run of 460a20c the base mode's
locked power is higher by about the I pair's ppf_buf, which drives the pair in both modes
since the split: 2.153 / 1.980 / 2.432 mA at tt / slow / fast while on (`python3
benches/blocks/inj_tb.py --turnon`, commit c665453; schematic, cap_bank extracted): times the
supply 2.26 mW at slow and 3.06 mW at fast, against rises of 2.26 and 3.09 mW (from 21.69 and
20.88 mW). In band search and loss of
reference (inj_en low) both buffers are off: 0.023 / 0.022 / 0.027 mA each (their bias
dividers), where the I buffer drew its 2.2 mA through band search until c665453 (about 2.6 mW
at tt); the Q buffer draws its divider's current alone in the base mode. The power rows are
judged over the locked tail, so band search's saving is in no row.

The logic (routed, section The logic routed below): 2.931 mW at typical in the bench flow of
the CI runs of 0068089 and 460a20c (flow/run.py, OpenSTA at the kit's typical Liberty with the activity of
the logic bench's cold start on the routed netlist; 3.105 mW on the logic before, in the CI
run of c050347). In the lock runs its supply current is drawn by a load model (section
Operating conditions; 2.907 mW at typical, from the locked window of the same case), whose
power in the runs (2.896 to 2.904 mW at tt, 2.613 at slow, 3.195 at fast in the CI run of
460a20c, read from the load model's meter, on the pin vddl) is taken out of the power row so that the two do not overlap. The whole IP at typical,
the goal total_power_mw: 20.244 + 2.931 = **23.175 mW** (signoff's goals check in the CI run
of 460a20c; 23.146 in that of 0068089; at most 32 mW), met.

## Area

Only the bank and the logic are drawn; no other block and no top level has a layout, so the
IP has no total area yet. What is known, by part:

| part | area | from |
|---|---|---|
| cap_bank, drawn (one a tank, two in the IP) | 5,056 um2 each (39.96 x 126.53 um), 0.0051 mm2 | layout/cap_bank.py, its GDS |
| the logic, routed | 106,364 um2 (die of 326.135 x 326.135 um), 0.106 mm2 (78,260 um2 before band search's step 3, the CI run of 0068089) | flow/run.py, the routed logic (the CI run of 9dded0c) |
| **vddl's decoupling**, xcdl and xcdm: 4,688 kit thin-oxide NMOS units of w=10u l=2u (1.2 nF at tt) | **93,760 um2 of gate, 0.094 mm2**; about 130,000 um2, **0.13 mm2**, drawn as shared-diffusion fingers (an estimate, about 2.6 x 10.6 um a unit; not drawn) | schematic, analog/iresclk_top.spice |
| its damping resistor xrdm, kit rsil w=80u l=10u | 800 um2 of body, about 0.001 mm2 with its contacts (estimate) | schematic |
| vdd's and vddd's decoupling, 278 kit MIM units of 25 x 25 um (260 pF at tt) | 173,750 um2 of MIM, 0.174 mm2 (MIM sits in the metal stack, above devices) | schematic |

The logic's decoupling was counted in no area figure before: the 400 pF of the strap's design
were 31,200 um2 of gate, about 0.04 mm2 drawn, half the logic's die; the present 1.2 nF is
about 1.7 times the logic's die (its sizing: section The logic's supply pin vddl). Kit MIM
instead of MOS would take about 0.8 mm2 for the same 1.2 nF (about 1.5 fF/um2 against 12.8).

## The logic routed (flow/run.py; docs/results/flow.md)

`iresclk_ctrl` through the kit's stock OpenROAD flow by one script (`make flow`; the signoff
bench `flow`), judged on the **routed logic**. In the CI run of 9dded0c (band search's step 3,
the nearer code, with its phase-sampler travel and walk): 2,287 cells on 326.135 x 326.135 um,
setup slack +1.603 ns, hold slack +0.0847 ns, 0 route violations, LVS 0, flow_drc 1 (AFil.g:
Activ 30.73 %), antenna 0, gate_failures 0, power 3.245 mW at typical. Before it: 1,906 cells on 279.75 x 279.75 um, one clock
(clk_ctl, 109.375 MHz), the present logic (the lock detector's net-travel rule, the
sequencer's relock, the registers RELOCKS and CFG, and the SDC's own output delay for
qmon_en). The bench flow of the CI run of 0068089: setup slack +1.602 ns (worst at slow, with
the metal fill grounded), hold slack +0.0874 ns (worst at fast), over every path group with a
5 % derate on cells and nets at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty, on the flow's OpenRCX parasitics and again with the fill grounded; every
synchronous input's delay from its block's own timing (flow/input_delays.py: the detector's
retiming edge, the comparators' clock to output, qmon_high on clk_ctl's falling edge, osc_ph
the kit flop's); the router leaves 0 violations. The die is filled by the platform's own
metal fill (OpenROAD's density_fill through the flow's hook, Metal1 to TopMetal2 over the
whole die) and the kit's own Activ and GatPoly filler (its filler.py); the kit's KLayout DRC
counts every item of every rule table, the antenna deck, the density deck and the extra-rule
deck (in 4 parts), nothing set apart, and finds one: **AFil.g**, the global Activ density of
a whole chip (30.10 % in the logic's die against at least 35 %), which the block's cell rows
cannot reach and which stands on signoff/pending (flow_drc 1, unmet); every other item is 0
(antenna 0; every metal layer's and GatPoly's global density inside its limits). The kit's
KLayout LVS matches the GDS to the routed netlist; power 2.931 mW at typical. Every case of
the logic bench runs again on the routed netlist (the kit's cell models, zero delay) and
passes (gate_failures 0). In the CI run of c050347 the logic before these changes gave 1,875
cells, +1.614 / +0.0758 ns, and flow_drc 0, when the flow filled the metal by a script of its
own and AFil.g was printed apart from the figure.

## Device stress (benches/blocks/stress_tb.py)

Rating: the kit's lv MOS models, 1.6 V on every terminal pair (VGS, VGD, VGB, VDS, VDB,
VSB_MAX). The stress bench runs every state at every corner (reset codes; band search with
injection gated, a code step included; locked, the base mode; loss of reference; locked, the
quadrature-injection mode), on every MOS device of every block on a tank node (the core,
coupling pairs and tails, both banks, both injection pairs with their switches, both peak
detectors, the chain's, the Q dummy's and the monitor's buffers), from the simulated node
voltages, with the kit's own SWSOA check tallied alongside. Schematic, cap_bank extracted,
`python3 benches/blocks/stress_tb.py --corner tt slow fast`, 2026-12-22, on the working tree of
70ce440 (the injection code in use 48; each pair behind its ppf_buf, the buffer off while its
pair is gated, the gated pair's short switch 8 um); the figures at injection code 32 (commit
3656685, 2026-12-21) in brackets where they differ.

**Not met: the tank's peaks exceed the rating.** Every device with a terminal on a tank node
and its bulk at vss sees vdd + A between them (Vdb of the core, coupling and both injection
pairs' devices; Vgb of the core's gates and of the peak detectors' followers; 16 devices):

| state | tt | slow | fast |
|---|---|---|---|
| reset (amplitude code 28) | 1.632 V | 1.365 V (within) | **1.948 V** |
| band search (code in use) | 1.671 V | 1.661 V | 1.676 V |
| locked (I tank) | **1.783 V** (1.756) | 1.723 V (1.708) | **1.837 V** (1.800) |
| loss of reference | 1.672 V | 1.661 V | 1.676 V |
| locked, quadrature-injection mode | 1.737 V (1.722) | 1.686 V (1.677) | 1.795 V (1.770) |

The injection code 48 raises the locked tank's peak by 9 to 37 mV against code 32: injected in
phase at the lock's centre, the stronger current adds to the tank's amplitude, which the
amplitude loop, idle under lock, does not take back. The injection pair itself stays within
the rating locked: Vgd 0.774 / 0.773 / 0.755 V, Vds 1.300 / 1.283 / 1.264 V at tt / slow /
fast (largest of its two devices; the same run).

Also over: across a band-search code step, bank bit 0's PMOS pull-up (Vds and Vdb 1.688 /
1.651 / 1.694 V at tt / slow / fast); at fast at reset, the bank's off switches (up to 1.625
V). Everything else is within 1.6 V in every state at every corner: the gated injection pairs'
largest Vgd and Vds are 1.556 / 1.561 V (fast, reset, the tank at 1.948 V; 1.308 / 1.309 V at
tt / slow in band search; 1.968 V with the gates at vss before commit d81503a), and the chain's
and Q dummy's buffers at fast, reset, Vgb 1.598 / 1.599 V (1.601 / 1.600 V, over, at d81503a).
The injection path's changes moved the tank's peaks by 10 mV at most (d81503a: 1.632 / 1.368 /
1.950 V at reset, 1.759 / 1.718 / 1.801 V locked). The amplitude loop, not the code, sets A: a
ceiling on the amplitude code cannot bring the in-use states within the rating, and the
amplitude target and the core's bias are unchanged. Proposed: hold the tank's absolute peak
(vdd + A) near 1.5 V gated from a supply-independent reference for the peak detector's
comparator, and a reset code to match at fast; not done, and the rows it touches (bank, lock,
quadrature, monitor, osc, model, compare) would need their benches again. Results page
"Device stress: results".

## Release check

`signoff run --release` was not run on this revision. The last, on 866f7af
(docs/results/release.md), failed on quadrature_error and logic_failures alone; logic_failures
is met now and quadrature_error carries the locked limits file's `out_of_reach`, but the rows
of the quadrature-injection mode stand open until it is built, and at a release nothing may
be open.

## Cost of CI

The last CI run, of eaea916 (`/usr/bin/time -v bash .ci/run` in a fresh clone, 8 cores,
SIGNOFF OPEN): 80 min 40 s and 524.4 core-minutes, of which the lock rows' nine runs 169.0, the
quadrature bench's 60 samples 69.7, the monitor's 180 runs 62.2 (monitor_accuracy_3sigma's 72
more), the chains' 12 runs 42.8, compare 42.0 and the model row's fault 39.0, the
reference-stop row's six runs 33.5 (docs/results/ci-cost.md, section The last CI run); the run
of 654b8f5 took 64 min 41 s and 355.3 core-minutes, that of 9dded0c 58 min 35
s and 322.5 core-minutes, that of c7a30d2 54 min 57 s and 337.8, and that of 674022c 68
min 25 s and 401.4. **Not met** against at most 200
core-minutes and 35 minutes, and out of reach on this machine with the lock rows as the
specification defines them (docs/attempts/ci_budget/, pending row ci_budget). The run of
de5c45f took 106 min 11 s and 731.0 core-minutes (SIGNOFF FAIL), the quadrature-injection
mode's two lock runs and 30 quadrature samples simulated for the first time. Before those:

The CI run of 460a20c (`/usr/bin/time -v bash .ci/run` in a fresh clone, 8 cores): 70 min
43 s, 463.3 core-minutes (the spec check 3321 s, the faults 836 s; pytest 802 cases), against a
budget of at most 200 core-minutes and 35 minutes on 8 cores (aiming at 30, so that a machine
twice as slow still ends within CI's 120 minutes): **not met**, on a machine that ran about
twice as slow as on the days before 2026-12-21 (the osc bench, whose deck has not changed since,
8.8 core-minutes for its three corners against 3.7 in the run of 83d3920). By bench: the six
closed-loop lock runs 186.8 core-minutes (29.8 to 32.0 a run, 30 comparison cycles each), the
quadrature bench's 60 runs 61.2, the monitor's 75 runs 46.2, compare 35.1, model 26.0, bank
25.3, the logic's flow 23.4, osc 8.8, the logic bench 2.2, the faults 44.2. The run of 0068089
before it took 476.6 core-minutes and 72 min 11 s. The lock runs are 40 % of the whole: 150 to
160 ns of the whole deck each at the maximum step, which the rows' holds (20 cycles past lock,
8 past the flag) and the flag at 22 comparison cycles set. The schedule, per-bench tables,
what was cut and what is left: docs/results/ci-cost.md.

## Not covered

- The closed loop at the range's vertices (tt, ss and ff at 1.14 and 1.26 V, -40 and 125 C,
  both presets) runs outside CI (docs/results/lock.md, section The range's vertices, runs of
  938dc23): every vertex and preset locks in 1 to 3 cycles, flag at 22 or 23. In CI the
  divider chains alone are run at the same twelve crossings (row chains_divide). No point
  between the corners and vertices was run.
- Only the bank and the logic are drawn; every other analog block is its schematic. The
  bank's extraction is capacitance only (no wire resistance, so the drawn wiring's loss is
  not in any figure). Magic couples edges within 8 um only; the drawn p and n lines sit
  within it.
- The routed logic is timed on the flow's OpenRCX parasitics with the platform's nominal
  rules; its slow and fast corners differ in Liberty only, and the 5 % derate stands for the
  wires' spread. Its DRC counts every item; the one it finds, AFil.g, the global Activ
  density of a whole chip, stands on signoff/pending (section The logic routed). The logic
  and the analog blocks are not placed together: no top-level layout, no wiring between
  them beyond the estimates in the schematics.
- The rows of the logic (logic_failures and the lor rows) run the RTL around the model with
  the committed tt parameter file; the flow bench runs every case of the logic bench again on
  the routed netlist (zero delay, the kit's cell models).
- Mismatch is sampled only where a row asks for it (quadrature_error, monitor_accuracy);
  every other figure is of nominal devices at the corner.
- Noise enters only through the model's estimate (added_jitter, phase noise by source); no
  transistor bench simulates noise in time.
- The lock detector reads the phase sampler's code once a clk_ctl cycle: a beat whose mean
  frequency lies near a whole multiple of 218.75 MHz aliases, some 8 bank steps from the
  oscillator, where band search never leaves it; the detector's frequency check (ref_tick's
  level changes against clk_ctl) sees what the sampler aliases (rtl/lock_det.sv's header).
  How soon it drops lock at such an offset is not stated here for the present detector (the
  detector before gave about 120 comparison cycles in its header).
  The phase sampler was not run under mismatch, nor with the chains in other starting states.
- The sequencer's relock after a loss of lock was run on the model's plant only (the logic
  bench's cases and seeded starts); no closed-loop transistor run loses lock or relocks.
- The logic's supply current in the closed loop is a load model from the routed logic's
  gate-level run at typical (section Operating conditions says what it leaves out).
- The logic's supply pin vddl (commit 6d442d1) runs in every bench of the CI run of 460a20c
  that holds the top level (lock, compare, bank). Its decoupling is not drawn: its area is an
  estimate from its gate area (section Area), and its wiring's resistance and the logic's own
  supply grid are not in the deck. The size was not searched downward: a smaller decoupling
  that still gives -55 dBc was not tried.
- model_agreement is judged on a 90 degree phase step of the incoming clock (the
  specification's Statement: the loop's response to a phase or frequency step). The locked
  limits file's text of the row (signoff/iresclk.limits.toml, `about`) and the specification's
  Checks row still speak of a frequency step; neither file is the project's to edit. The
  model's answer to the phase step leaves out its quadrature part by a rule set with the
  judged runs in view (docs/results/model.md): that agreement is not a blind prediction.
- The lock bench's gated pull is the lean deck's (the bank bench's short free-running window
  with the clock at three phases); the closed loop's own free-running phase before enable
  holds the pull as it acts there, but is not read as a separate figure.
- From the block benches, not run again on the present design: div_tb's buffer, divider and
  range parts (its chain, margin and phase parts were), and qmon_tb at slow and fast (its
  blocks hold no bank; tt gave the same figures). div_tb's phase part and div_margin's
  bisection were not run with cml2cmos's gated output stage (its chain and margin parts were).
- Loss of reference on transistors: the refstop bench stops a clean clock once, at the end of
  a cycle, to its common mode or at its last levels, on nominal devices; ref_det's threshold
  was run under mismatch at slow only (8 samples), and no run fades the clock slowly through
  the threshold or stops it for less than the detector's 1.4 to 1.9 ns. The logic's lor figures
  rest on the plant's model of the chain after a stop (2.0 ns of counting on at tt), not on the
  transistor chain under the RTL.

## Plots

- `docs/plots/quadrature_detuning_tt.png`: the I-to-Q lead error against the incoming clock's
  detuning from the free-running frequency, tt, both modes, nominal devices (schematic,
  cap_bank extracted), from the quadrature bench's deck: `make quadrature-sweep` at 5a7737b,
  2026-12-21, 34.3 core-minutes (table: docs/results/quadrature_detuning_tt.md). The
  quadrature-injection mode stays within 0.18 degrees from -75 to +90 MHz; the base mode's
  locked runs settled only from -45 to 0 MHz (-14.5 to -1.0 degrees), and its runs above the
  free-running frequency drift against the clock at their end, as the quadrature bench's
  samples did in the CI run of de5c45f (docs/failures/base-mode-lock-range-fell-with-the-split.md).
- `docs/plots/lock_tt.png`, `lock_slow.png`, `lock_fast.png`: the closed loop at each corner
  from preset -1 (schematic, cap_bank extracted), drawn with no new simulation from the lock
  runs of the CI run of 460a20c (`python3 benches/lock.py --replot RUN_FOLDER --plot
  docs/plots/lock_CORNER.png --run-name "CI run of 460a20c"`, RUN_FOLDER that run's
  build/signoff/iresclk/spec/lock/CORNER_preset_-1, 2026-12-21, 0.07 core-minutes each): the
  phase settled by cycle 2 (tt, fast) and 6 (slow), the flag at cycle 22, the bank code held at
  the preset, 30 cycles drawn. The phase axis wraps at 180 degrees: slow's start at -152.3
  degrees is drawn below, its first cycle (158 degrees) above.
- `docs/plots/tuning_tt.png`, `tuning_slow.png`, `tuning_fast.png`: the 32 codes'
  free-running frequency with the band, from the bank bench of the sign-off run of f6cac44
  (schematic, cap_bank extracted; `python3 benches/bank.py plot RUN_FOLDER...`).
- `docs/plots/cap_bank_layout.png`: the drawn bank, from its GDS (`python3 layout/cap_bank.py
  --plot`).
- `docs/plots/logic_layout.png`: the routed logic, the filled GDS of `make flow` on the
  logic of b8f91d4 (the present logic, redrawn in commit 0068089) drawn by KLayout with
  flow/run.py's plot (`make flow` draws it from its own
  run: `python3 flow/run.py --workdir build/flow --cores 4 --plot docs/plots/logic_layout.png`).
- `docs/plots/phase_noise_tt.png`: phase noise by source, free-running and locked, the
  injection DAC's part through the lock range dashed (model, from block runs on the schematic
  with cap_bank extracted): the run of `signoff sim signoff/iresclk.toml model --corner tt` at
  commit 92fe315 (2026-12-21), drawn with no new simulation (`python3 benches/model_bench.py
  --replot RUN_FOLDER --plot docs/plots/phase_noise_tt.png --run-name "signoff sim run of
  92fe315"`, RUN_FOLDER that run's spec/model/tt, 8.0 core-seconds).
- `docs/plots/locked_transfer.png`: the locked transfer at one bank step of detuning at each
  corner, the model's against Adler's single corner (model): `python3 benches/model_bench.py
  --transfer-plot RUN/model/tt RUN/model/slow RUN/model/fast --plot
  docs/plots/locked_transfer.png`, from the model runs of 92fe315 (tt) and c6a960c (slow,
  fast), 3.3 core-seconds.
- `docs/plots/coldstart_tt.png`: cold start and band search on the model (RTL in Icarus around
  the model's plant, the tt parameter file generated on the present design, schematic with
  cap_bank extracted): `python3 benches/logic/bench.py --workdir DIR
  --plot docs/plots/coldstart_tt.png`, 2026-12-19, 0.21 core-minutes, on the logic of that
  day (failures = 2 then, the two of its case no_lock, which signoff/pending listed then; the
  present logic's bench gives failures = 0). Not drawn again with the present lock detector.
