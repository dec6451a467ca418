# iresclk datasheet

iresclk is a 7.0 GHz injection-locked quadrature LC clock generator on the IHP SG13G2 kit for a
four-lane, 28 Gb/s quarter-rate receiver: it takes the incoming 7.0 GHz clock and drives the
four clock wires I+, I-, Q+, Q- (1.2 mm of TopMetal2 past the lanes, part of the two tanks).
This first cut is breadth first: every analog leaf is a transistor schematic, the logic is
SystemVerilog, and the closed loop runs on transistors in ngspice with the logic under
d_cosim. Nothing is drawn yet except where a section says so (nothing in this cut).

Every figure below names the run that made it and whether it comes from the model, the
schematic or the extracted layout. All figures of this cut come from the **schematic**
(transistor netlists of `analog/`, IHP SG13G2 kit models); there is no model and no layout
yet. Rows not built or not met are listed in `signoff/pending` and shown here as such.

## Operating conditions

| | |
|---|---|
| supply | 1.2 V (1.14 to 1.26 V) |
| temperature | -40 to 125 °C |
| corners (signoff) | tt: tt, 1.2 V, 27 °C; slow: ss, 1.14 V, 125 °C, res/cap wcs; fast: ff, 1.26 V, -40 °C, res/cap bcs |
| incoming clock | 7.0 GHz differential, 250 mV peak a side about 0.8 V, 50 ohm a side, 25 ps 20-80 % edges |
| comparison rate | 218.75 MHz (7.0 GHz / 32); logic clock clk_ctl 109.375 MHz |
| loads | per wire: 16 pi sections of 1.2 mm TopMetal2, four 25 fF lane loads |

## Ports

See [blocks.md](blocks.md) for every block's ports. The top level `iresclk_analog`
(`analog/iresclk_top.spice`) and the logic `iresclk_ctrl` (`rtl/iresclk_ctrl.sv`) meet at the
code nets: `bias_en`, `amp_code[5:0]` (a0..a5), `bank_code[4:0]` (b0..b4), `inj_code[5:0]`
(g0..g5), `inj_en`, `qmon_code[5:0]`, `qmon_swap`, and the detector and comparator outputs
`bb_early`, `bb_late`, `pk_high`, `qmon_high`, `ref_tick`, with the logic clock `clk_ctl`.

## Results by row of the iresclk specification (section Checks)

| row | figure | limit | corner | source and run |
|---|---|---|---|---|
| lock_time_typical | 3 / 3 cycles (preset -1 / +1) | at most 30 | tt | schematic; 2026-12-19 CI run (`.ci/run` in a fresh clone, `signoff run signoff/iresclk.toml`) |
| lock_flag_time_typical | 18 / 18 cycles | at most 30 | tt | schematic; same run |
| lock_time | slow 2 / 2, fast 3 / 4 cycles | at most 30 | every corner | schematic; same run |
| lock_flag_time | slow 20 / 17, fast 16 / 17 cycles | at most 30 | every corner | schematic; same run |
| coupling_ratio | 0.2411 / 0.2419 / 0.2471 | 0.1 to 0.4 | tt / slow / fast | schematic; `signoff sim signoff/iresclk.toml osc`, 2026-12-19 |
| stable_mode | 0 wrong-mode starts of 8 | 0 | every corner | schematic; same run |
| startup | 0 failed starts of 8 | 0 | every corner | schematic; same run |
| wire_req | 0.762 % | at most 5 % | worst of three corners | schematic; `signoff sim signoff/iresclk.toml wire`, 2026-12-19 |
| wire_ceq | 1.9e-05 % | at most 5 % | worst (slow) | schematic; same run |
| tank_q | 0.078 % | at most 10 % | worst (slow) | schematic; same run |
| coil_q | 10.0 | 9.5 to 10.5 | tt | schematic; same run |

Not built yet, pending with their reasons in `signoff/pending`: bank_low_spare,
bank_high_spare, bank_step, quadrature_error, monitor_accuracy, added_jitter,
model_agreement, spur, power, logic_failures, lor_flag, lor_gate, lor_codes_held,
band_search_failure, reset_unknowns, flow_setup, flow_hold, flow_route, flow_drc, flow_lvs,
and the goal total_power_mw. The stretch rows spur_stretch and logic_power are not measured
(their benches are not built) and gate nothing.

The lock runs start injection with a phase error of 112 to 127 degrees (at least 90 is the
condition). The lock detector raises its flag after 8 equal decisions of the detector (one a
clk_ctl cycle, 16 comparison cycles); the flag comes 16 to 20 cycles after enable. The lock detector also flags
lock on a steady frequency offset (docs/failures/lock_det-flags-lock-on-frequency-offset.md),
open in signoff/pending.

## Block figures (schematic, block benches)

| block | figure | run |
|---|---|---|
| bias_cgm | 50.06 / 49.75 / 54.43 uA per output (tt / slow / fast); settles 28 to 41 ns after en | `benches/blocks/bias_tb.py` |
| qosc | coupling ratio 0.241 / 0.242 / 0.247; I leads Q by 90.0°; 6.15 / 5.52 / 6.69 mA | `benches/blocks/qosc_tb.py`, `benches/osc.py` |
| inj_dac | code 32: 0.791 / 0.767 / 0.814 mA at a 0.6 V tail; INL under 0.02 LSB | `benches/blocks/dac_tb.py` |
| tail_dac | 48.0 / 44.7 / 52.1 uA a tail unit at code 40 | `benches/blocks/dac_tail_tb.py` |
| peak_det + sa_cmp | trip amplitude 0.447 / 0.461 / 0.436 V | `benches/blocks/bias_tb.py` |
| bbpfd | switch point 0.00 ps at every corner; ±0.5 % frequency offset: 64 of 64 signs right at every corner; 88 uW at tt | `benches/blocks/pfd_tb.py` |
| sa_cmp | offset and hysteresis 0.000 mV (bisection step 0.066 mV) at 12 corner and common-mode points | `benches/blocks/pfd_tb.py` |

The header comment of each block in `analog/` holds its full figures and the runs behind
them; the sizing tables they cite are in `docs/tables/` (`benches/tables/sweep.py`).

## Plots

- `docs/plots/lock_tt.png`: the closed loop at tt from preset -1 (the same bench as `make`),
  drawn by benches/lock.py's plot from the waveform of the CI run above: the I tank's phase
  against the incoming clock per comparison cycle, the bank code and the lock flag.
