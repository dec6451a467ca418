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

RESULTS_TABLE

## Commands

Both commands do all their own set-up (they need the machine's ngspice 45 with d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`).

    make          # the closed loop at typical from a preset code one step off: prints its
                  # figures and writes docs/plots/lock_tt.png
    make test     # pytest, then `signoff run` on every configuration in signoff/

`.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest), prints
`signoff/pending` and runs `make test`. Longer sweeps are make targets (`make tables`);
their results are recorded in docs/results/.

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). It runs the
project's benches at the typical, slow and fast corners of the iresclk specification and
holds each figure to the specification's limits, which stand unchanged in
`signoff/iresclk.limits.toml`. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, the one list of
figures not yet met and of rows, cells and faults not yet built.
