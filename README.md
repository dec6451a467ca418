# iresclk

iresclk is a 7.0 GHz injection-locked quadrature LC clock generator on the IHP SG13G2 kit
(1.2 V CMOS; 1.14 to 1.26 V, -40 to 125 °C). It supplies the shared receive clock of a
four-lane, 28 Gb/s quarter-rate serial receiver: the I+, I-, Q+ and Q- clock wires that run
past the four lanes (1.2 mm of TopMetal2 each) are part of the two LC tanks. A 5-bit
capacitor bank in each tank, calibrated by a bang-bang loop while injection is gated, centres
the tanks on the incoming 7.0 GHz clock, which is then injected into the I tank; the Q tank
follows through the quadrature coupling. A monitor reads the quadrature error, and the
control logic (SystemVerilog) sequences bias, amplitude, band search and injection, flags
lock, loss of lock and loss of reference, and has an SPI register block.

## Block diagram

```
 ref_p/n ─┬─AC─► inj_pair ──► I tank ◄── qosc coupling (RC-delayed) ──► Q tank ◄── inj_pair dummy (gated, no current)
          │       ▲ inj_dac ◄─ inj_code, inj_en       │ tail_dac ◄─ amp_code          each tank: coil + cap_bank (bank_code)
          │                                          │                                + 2 clk_wire (the lanes' clock wires)
          └─ ref_chain: cml_buf ─ cml_div2 ─ cml2cmos ─ tspc_div2 ... ─► ref 218.75 MHz, ref_tick
   I tank ─ osc_chain: cml_buf ─ cml_div2 ─ cml2cmos ─ tspc_div2 ... ─► fb 218.75 MHz, clk_ctl 109.375 MHz
                                  (the Q tank carries the same buffer and divider as a dummy load)
   bbpfd(ref, fb) ─► bb_early/bb_late ──┐
   osc_chain's cml_div2 taps ─ 2 sa_cmp (on ref's fall) ─ kit flops (clk_ctl) ─► osc_ph[1:0] ──┤  (dummy on ref_chain's)
   I tank ─ peak_det ─ sa_cmp(vref_pk) ─► pk_high ──┤
   I, Q ─ 2 cml_buf ─ qmon_mixer(swap) ─ qmon_avg ─ sa_cmp ◄─ qmon_dac ─► qmon_high ──┤
                                                                 rtl/iresclk_ctrl (clk_ctl): seq, dlf_bank, dlf_amp,
                                                                 lock_det, lor_det, qmon_ctrl, regs (SPI)
   supply pins: vdd (tanks, DACs, bias, detectors, monitor), vddd (dividers, detector, comparators,
   phase sampler; through a 2 ohm strap the logic's own rail vddl), vss; the IP's own decoupling
   is kit MIM on vdd and vddd and a 400 pF kit NMOS capacitor on vddl. bias_cgm feeds every bias.
```

Blocks, ports and conventions: [docs/blocks.md](docs/blocks.md). Datasheet:
[docs/datasheet.md](docs/datasheet.md). Simulation cost of CI: [docs/results/ci-cost.md](docs/results/ci-cost.md).

## Results

The figures of the last CI run: 2026-12-19, `time bash .ci/run` in a fresh clone of commit
866f7af (26 minutes on 8 cores, 158 core-minutes), `signoff run signoff/iresclk.toml`, which
ended **SIGNOFF OPEN**: everything that failed is on `signoff/pending`. The table is generated
by `python3 benches/readme_table.py build/signoff/iresclk RUN` from that run's
spec/values.csv and report.json; a figure is the worst of the runs at each corner (how many in
brackets).
Sources: **schematic** is the transistor netlists of `analog/` on the IHP SG13G2 models in
ngspice (with the logic in Icarus under d_cosim in the lock bench); **cap_bank extracted**
means that the row's bench simulates the drawn bank's capacitance-only extraction in place of
its schematic (every bench that holds the bank does); **model** is the phase-domain model of
`model/`, fed by block runs at the same corner; **routed logic** is the logic's netlist,
parasitics and GDS from the OpenROAD flow. The logic rows run the RTL around the model's
plant with the typical corner's parameters, and the flow rows judge the routed logic at the
kit's own Liberty corners, so they have a tt column only.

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

The drawn bank alone (`signoff run signoff/cap_bank.toml` in the same CI run, **SIGNOFF
PASS**): DRC clean in the kit's KLayout deck, LVS matched, and on its extraction

| row | figure: tt / slow / fast | limit | status | source |
|---|---|---|---|---|
| bank_dnl | 0.1926 / 0.1808 / 0.2099 LSB | at most 0.5 LSB | met | extracted |

(layout/cap_bank.py, 39.96 x 126.53 um; docs/results/bank_layout.md). Every figure of the
table above that holds the bank moved with it and with the coil re-centred for it (1.761 to
1.7125 nH); docs/datasheet.md lists each row's figure before and after.

The goal total_power_mw (at most 32 mW, power plus logic_power at tt) is met in the same run:
19.48 mW of the lock bench (schematic, cap_bank extracted) and 2.61 mW of the routed logic,
22.10 mW (signoff's figure: 22.096).

The logic (`rtl/`, 1,701 cells routed on 279.75 x 279.75 um) goes through the kit's stock
OpenROAD flow by one script, `flow/run.py` (the bench `flow` of the same run, on the routed
logic; docs/results/flow.md): no
negative slack at the kit's slow and fast Liberty with a 5 % derate, no router violation, the
kit's KLayout DRC clean but for its 8 global density minimums (a whole filled chip's rules,
printed apart), its KLayout LVS matched.

Not met, with three recorded attempts and a fourth look each (signoff/pending gives the
figures and reasons):
- **quadrature_error**, 6.30 degrees worst (slow) against 4 (5.71 before the drawn bank): the
  locked quadrature error at half a bank step is bounded below by 2Q(dw/w)(1+m)/m for a
  coupling m of at most 0.4 (the coupling_ratio row) and the step the corners' spread needs;
  with the drawn bank's steps that floor alone is 4.2 to 4.8 degrees at tt and 4.6 to 5.3 at
  slow (docs/attempts/quadrature_error/).
- **logic_failures**, 2: with the incoming clock 15 % beyond the lock edge the lock flag still
  rises (for 30 and 38 comparison cycles); within the 28 cycles to the flag the beat changes
  none of the detector's inputs for most of the divided clocks' starting phases
  (docs/attempts/logic_failures/).

Release check (`signoff run --release` on each configuration, docs/results/release.md):
cap_bank SIGNOFF PASS; iresclk SIGNOFF FAIL on those two rows alone, which may stand at a
release only with the `out_of_reach` key that the locked limits file gives a row at review.

The four planted faults (tests/faults/) are caught in that run: the injection pair's gates
both on ref_p (added_jitter 1000 ps at every corner: nothing locks), the RC delay of the
quadrature coupling removed (stable_mode: 2 of the 8 starts in the wrong mode at tt and at
fast, none at slow), lor_det's count doubled (lor_flag 20 cycles), and in the drawn bank one
MSB unit's Vmim left out (LVS).

Closed-loop conditions: every lock run feeds the IP through a stated supply network (each
supply pin behind a bond wire of 0.15 ohm and 1 nH; the IP's own kit MIM decoupling on vdd and
vddd), from a preset one bank code off the code band search picks, at the amplitude code the
amplitude loop settles to, with a starting phase error of 117 to 122 degrees; the spur is the
sideband at 218.75 MHz at the far lane tap of I+, the power that of both supplies, over the
locked tail. Datasheet: [docs/datasheet.md](docs/datasheet.md); lock runs:
[docs/results/lock.md](docs/results/lock.md).

## Commands

Both commands do all their own set-up (they need the machine's ngspice 45 with d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD, Yosys and KLayout with
OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, section Sign-off below).

    make          # the closed loop at typical from a preset code one step off: prints its
                  # figures and writes docs/plots/lock_tt.png (14 to 28 core-minutes; it
                  # builds and extracts the drawn bank first)
    make test     # pytest, then the drawn bank (make pex), then `signoff run` on every
                  # configuration in signoff/ (cap_bank.toml and iresclk.toml)
    make layout   # the drawn bank only: build/layout/cap_bank.gds (gdstk)
    make pex      # and its extraction as the IP's benches simulate it
    make flow     # the logic through the OpenROAD flow and its own sign-off (flow/run.py),
                  # with docs/plots/logic_layout.png (about 13 core-minutes)

Both install the Python packages they import (pinned in requirements.txt) first. `.ci/run`
checks the tools, prints `signoff/pending` and runs `make test`. Longer sweeps are make
targets (`make tables`); their results are recorded in docs/results/.

Simulation cost ([docs/results/ci-cost.md](docs/results/ci-cost.md)): the CI run above took
26 minutes on 8 cores (under the 60 allowed and the 30 aimed at) and 158 core-minutes (under
the 240 allowed and the 200 aimed at): the six closed-loop lock runs take 69 of them (11 to 12
each), the quadrature bench's 30 mismatch samples 21, the monitor's 75 runs 17 and the
logic's flow 12. The later whole runs, of 859ecc2 and of bcdf0d8 (the last; the same figures), took 37
and 35 minutes, 224 and 210 core-minutes, on the same machine an hour later, every bench
some 30 to 40 % dearer: within what is allowed, over what is aimed at. Earlier runs of the same benches took 172 to 218 core-minutes
on this machine and 338 to 354 on the machine before it.

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). It runs the
project's benches at the typical, slow and fast corners of the iresclk specification and
holds each figure to the specification's limits, which stand unchanged in
`signoff/iresclk.limits.toml`. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, the one list of
figures not yet met and of rows, cells and faults not yet built.
