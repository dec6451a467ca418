# iresclk

iresclk is a 7.0 GHz injection-locked quadrature LC clock generator on the IHP SG13G2 kit
(1.2 V CMOS; 1.14 to 1.26 V, -40 to 125 °C). It supplies the shared receive clock of a
four-lane, 28 Gb/s quarter-rate serial receiver: the I+, I-, Q+ and Q- clock wires that run
past the four lanes (1.2 mm of TopMetal2 each) are part of the two LC tanks. A 5-bit
capacitor bank in each tank, calibrated by a bang-bang loop while injection is gated, centres
the tanks on the incoming 7.0 GHz clock, which is then injected into the I tank; the Q tank
follows through the quadrature coupling.

## Block diagram

```
ref_p/n ──inj_pair──► I tank ◄─coupling (qosc, delayed)─► Q tank      each tank: coil + cap_bank + 2 clk_wire (lanes)
  │           ▲ inj_dac                    │  tail_dac ◄─ amp_code     peak_det ─ sa_cmp ─► pk_high
  │                                        ├─ cml_buf ─ cml_div2 ─ cml2cmos ─ 4× tspc_div2 ─┐  218.75 MHz
  └─ cml_buf ─ cml_div2 ─ cml2cmos ─ 4× tspc_div2 ────────────────────────────────────────►│ bbpfd ─► bb_early/bb_late
                                             oscillator chain ─ tspc_div2 ─► clk_ctl 109.375 MHz ─► rtl/iresclk_ctrl
  I, Q ─ 2× cml_buf ─ qmon_mixer(swap) ─ qmon_avg ─ sa_cmp ◄─ qmon_dac ─► qmon_high        bias_cgm feeds every bias
```

Blocks, ports and conventions: [docs/blocks.md](docs/blocks.md). Datasheet: [docs/datasheet.md](docs/datasheet.md).

## Results

Every figure comes from the **schematic** (the transistor netlists of `analog/` on the IHP
SG13G2 models, the logic in Icarus under d_cosim); there is no model and no extracted layout
yet. Each names the run that made it. `signoff run` in CI measures all of them again.

| row (iresclk specification, section Checks) | figure | limit | status | run |
|---|---|---|---|---|
| lock_time_typical | 3 / 3 cycles (preset -1 / +1) | at most 30 | met | schematic; 2026-12-19 CI run (`.ci/run` in a fresh clone, `signoff run signoff/iresclk.toml`) |
| lock_flag_time_typical | 18 / 18 cycles (preset -1 / +1) | at most 30 | met | schematic; same run |
| lock_time | tt 3 / 3, slow 2 / 2, fast 3 / 4 cycles (preset -1 / +1) | at most 30 | met | schematic; same run |
| lock_flag_time | tt 18 / 18, slow 20 / 17, fast 16 / 17 cycles (preset -1 / +1) | at most 30 | met | schematic; same run |
| coupling_ratio | 0.2411 / 0.2419 / 0.2471 (tt / slow / fast) | 0.1 to 0.4 | met | schematic; `signoff sim signoff/iresclk.toml osc`, 2026-12-19 |
| stable_mode | 0 wrong-mode starts of 8 at each corner | 0 | met | schematic; same run |
| startup | 0 failed starts of 8 at each corner | 0 | met | schematic; same run |
| wire_req | 0.762 % (worst corner) | at most 5 % | met | schematic; `signoff sim signoff/iresclk.toml wire`, 2026-12-19 |
| wire_ceq | 1.9e-05 % (slow) | at most 5 % | met | schematic; same run |
| tank_q | 0.078 % (slow) | at most 10 % | met | schematic; same run |
| coil_q | 10.0 (tt) | 9.5 to 10.5 | met | schematic; same run |
| bank_low_spare, bank_high_spare, bank_step | - | | pending: the bank bench is not built | - |
| quadrature_error, monitor_accuracy | - | | pending: their benches are not built | - |
| added_jitter, model_agreement | - | | pending: the phase-domain model is not built | - |
| spur, power | - | | pending: their closed-loop benches are not built | - |
| spur_stretch, logic_power (stretch rows) | - | | not measured: their benches are not built; signoff gates nothing on a stretch row, so they are not in signoff/pending | - |
| logic_failures, lor_flag, lor_gate, lor_codes_held, band_search_failure, reset_unknowns | - | | pending: the logic bench and the loss-of-reference detector are not built | - |
| flow_setup, flow_hold, flow_route, flow_drc, flow_lvs | - | | pending: the logic's OpenROAD flow is not built | - |
| goal total_power_mw | - | | pending | - |

`signoff/pending` lists each open row with its reason, and the parts not built yet (the drawn
bank, the model, the logic bench, the flow, three logic modules and the four faults), and the
lock detector's false lock on a steady frequency offset, seen in a bring-up run. The
block figures behind these rows are in [docs/datasheet.md](docs/datasheet.md); the lock runs
in [docs/results/lock.md](docs/results/lock.md); the bring-up from behavioural stand-ins to
transistors in [docs/results/bringup.md](docs/results/bringup.md).

## Commands

Both commands do all their own set-up (they need the machine's ngspice 45 with d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`).

    make          # the closed loop at typical from a preset code one step off: prints its
                  # figures and writes docs/plots/lock_tt.png
    make test     # pytest, then `signoff run` on every configuration in signoff/

Both install the Python packages they import (numpy, scipy, matplotlib, pytest) first.
`.ci/run` checks the tools, prints `signoff/pending` and runs `make test`. The six runs of the
lock bench (three corners, preset -1 and +1, each a whole transistor deck of about 170 ns)
dominate its time: about 45 minutes on 8 cores (45 and 43 minutes in two fresh-clone runs), over the 30
minutes the project aims at.
Longer sweeps are make targets (`make tables`); their results are recorded in docs/results/.

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). It runs the
project's benches at the typical, slow and fast corners of the iresclk specification and
holds each figure to the specification's limits, which stand unchanged in
`signoff/iresclk.limits.toml`. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, the one list of
figures not yet met and of rows, cells and faults not yet built.
