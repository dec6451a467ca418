# The quadrature-injection mode's injection path: results

The quadrature-injection mode (iresclk specification, section Modes) splits the incoming clock
into I and Q and injects both tanks. Its injection path, as analog/iresclk_top.spice has it:

```
 ref_p/n ─┬─ ref_ppf (one RC-CR stage: I low-pass, Q high-pass, 90° apart for equal loads)
          │    ├─ I ─► ppf_buf (in side) ─┐
          │    └─ Q ─► ppf_buf (in side) ─┼─► inj_pair on Q (out_p on q_n) ◄─ inj_dac (qen)
          └──────────► ppf_buf (alt side)─┴─► inj_pair on I                ◄─ inj_dac (inj_en)
   qen = inj_en AND qinj (kit and2 on vddd); qinjb (kit inverter on vddd) picks the buffers' side:
   base mode (qinj low): the I buffer on the pins (alt), the Q buffer off, the Q pair gated;
   quadrature-injection mode: both buffers on the split (in), both pairs on at the same code bits.
```

Every figure is of the **schematic** (the transistor netlists of `analog/` on the IHP SG13G2
models in ngspice), with the drawn bank's capacitance-only extraction where the bench holds the
bank (**schematic, cap_bank extracted**). Runs of 2026-12-21 on this machine, on commit
857d7b7 (the design of this page; later commits change benches and documents only, said
where so) unless a run names another.

## The mode's row: quadrature_error_qinj (quadrature bench, SIGNOFF_QINJ = 1)

`signoff sim signoff/iresclk.toml quadrature --corner tt -j 2 --out build/signoff/q_tt`
(commit 857d7b7; it runs the bench's rows at tt: quadrature_error in the base mode and
quadrature_error_qinj with its stretch row in the mode, 10 mismatch samples each; schematic,
cap_bank extracted; 51.1 core-minutes for the 20 runs):

| mode | samples (deg) | worst | limit | status |
|---|---|---|---|---|
| quadrature injection (qinj = 1) | 0.118 0.127 0.907 0.538 0.139 0.351 0.415 0.059 0.269 0.102 | **0.907** | 4 (stretch 1.5) | met; stretch met |
| base (qinj = 0) | 5.839 5.757 6.969 5.269 5.593 6.554 5.062 5.737 5.974 5.573 | 6.969 | 4 | unmet (out of reach in this mode) |

Every sample settled. The mode's error is mostly static (sample 3: -0.86 at +half a step and
-0.91 at -half, the I-to-Q lead's error of the four pairs' mean): the split's and the buffers'
mismatch, with the detuning's part cancelled; the base mode's is a slope of about ±4.4 degrees
and a static part (below).

At slow, the mode alone: `signoff sim signoff/iresclk.toml quadrature --corner slow --at
qinj=1 -j 1 --out build/signoff/q_slow` (the working copy of commit 857d7b7 with the mode's
locked phases of benches/quadrature.py as committed after it: bench-only change; `--at qinj=1`
puts every row of the bench in the mode, so its printed quadrature_error line is the mode's
too; 25.3 core-minutes): samples 0.453 0.423 1.054 1.036 0.601 0.739 0.550 0.887 0.507 0.749
degrees, worst **1.054** (limit 4, stretch 1.5: both met), every sample settled. The base mode
at slow was not run here (CI run of 460a20c: worst 6.294).

At fast, the mode alone: `signoff sim signoff/iresclk.toml quadrature --corner fast --at
qinj=1 -j 2 --out build/signoff/q_fast` (commit 6a8ebe9; 25.3 core-minutes): samples 0.403
0.321 1.041 0.964 0.924 1.010 0.649 0.409 0.386 0.573 degrees, worst **1.041** (limit 4,
stretch 1.5: both met), every sample settled. The base mode at fast was not run here (CI run
of 460a20c: worst 4.53).

| quadrature_error_qinj, worst of 10 samples | tt | slow | fast |
|---|---|---|---|
| schematic, cap_bank extracted | 0.907 deg | 1.054 deg | 1.041 deg |

The base mode's locked phases at slow and fast in benches/quadrature.py (PSI_LOCK) are the
former values shifted by tt's move, not measured: a stale value costs settling time, and the
bench's settle check judges; the base mode at slow and fast was not run on this design.

Nominal design runs (no mismatch; `python3 benches/quadrature.py --corner C` with
SIGNOFF_QINJ = 1, outside signoff, commit 857d7b7 and its working copy with the locked phases
below; run folders not kept): tt 0.182 degrees (+0.124 / +0.179 at +half / -half a step),
slow 0.546 (-0.175 / +0.539), fast 0.213 (+0.086 / -0.209); each settled.

The sign: Q lags I as in the base mode (the mode's lead errors are within a degree of 0, not
near 180); the Q pair's out_p is on q_n (analog/iresclk_top.spice, its header).

## The base mode's figure before and after

| | nominal, tt (no mismatch) | under mismatch, tt, 10 samples |
|---|---|---|
| before (commit a1e033e: the I pair on the pins, the Q pair a dummy with its tail open) | 4.430 (+4.405 / -4.302) | worst 5.647 (CI run of 460a20c) |
| after (commit 857d7b7) | 5.536 (+3.331 / -5.532) | worst 6.969 (above) |

Nominal runs: `python3 benches/quadrature.py --corner tt` on each commit (a1e033e from an
archive of that commit with the same extracted bank), outside signoff, no mismatch. The slope
with detuning is the same (half the difference of the two signs: 4.35 before, 4.43 after);
what is new is a static part of about -1.1 degrees (half their sum: +0.05 before, -1.10
after). Not analysed to its end here; the likely cause is the I pair's drive: its gates are
now fed from the buffer's 0.5 kohm loads through its coupling capacitor, where the pins'
50 ohm fed them before, so that more of the I tank's swing returns to them through the pair's
gate-drain capacitance and the injecting pair loads the I tank differently from the gated pair
on Q (a tank-to-tank difference, which gives a static error). The mismatch samples are new
draws too (the netlist's devices changed, so the seeds fall on other devices). The row is out
of reach in this mode already (pending's reason); the mode is its answer.

## The base mode's other benches

`signoff sim signoff/iresclk.toml bank --corner tt -j 1 --out build/signoff/b_tt` (commit
857d7b7 with the bench's qinj tie; schematic, cap_bank extracted; 525 core-seconds): codes below
the band 13, above it 9, bank step over half the lock range **0.390** (CI run of 460a20c: 13, 9,
0.3771). The largest in-band gap is 34.05 MHz (codes 9 and 8) and the smallest half lock range
87.31 MHz (codes 9, 13, 18: 87.64, 87.39, 87.31), so the lock range at the injection code in use
is about 3 % narrower than before, although the I pair's injected first harmonic is 2 % larger
(ppf_tb's drive figures below): the drive's waveform now comes from the buffer, not from the
pins' 25 ps edges. The lock bench (the closed loop) was not run on this design.

## Block figures of the split (benches/blocks/ppf_tb.py)

`python3 benches/blocks/ppf_tb.py --corner C -j 1` (outside signoff: each corner's models from
benches/spice.py with the kit's mos, res and cap mismatch sections and `.option seed=1..10`;
the leaves of analog/; figures as `name = number`). The deck: bias_cgm, the incoming clock
(the specification's source) on ref_p/ref_n with the reference chain's input cml_buf on them,
ref_ppf, both ppf_buf, both injection pairs with their inj_dac at code 32, the pairs' drains
held at vdd (the tanks' common mode, an AC ground): loaded as in the IP but for the tanks.

| figure | tt | slow | fast |
|---|---|---|---|
| quadrature error at the pairs' gates, worst of 10 samples (nominal) | -0.933 deg (-0.512) | -1.264 deg (-0.712) | -1.241 deg (-0.644) |
| amplitude error at the pairs' gates, worst of 10 samples (nominal) | +5.62 % (+1.45) | +25.87 % (+20.34) | -17.24 % (-14.96) |
| quadrature error of the injected first harmonics, worst of 10 (a diagnostic) | -0.985 deg | -1.268 deg | -1.573 deg |
| amplitude error of the injected first harmonics, worst of 10 (a diagnostic) | +4.86 % | +23.47 % | -13.36 % |
| the mode's drive: I / Q pair's gates, peak differential (nominal) | 0.238 / 0.241 V | 0.190 / 0.228 V | 0.266 / 0.226 V |
| the mode's injected first harmonic, I / Q pair (nominal) | 0.763 / 0.772 mA | 0.560 / 0.658 mA | 0.944 / 0.839 mA |
| base mode: I pair's gates; injected first harmonic (nominal) | 0.416 V; **1.088 mA** | 0.380 V; **0.965 mA** | 0.420 V; **1.223 mA** |
| before the split (the I pair on the pins): the same | 0.447 V; 1.067 mA | 0.455 V; 1.014 mA | 0.436 V; 1.180 mA |

(`python3 benches/blocks/ppf_tb.py --corner tt slow fast -j 1`, commit 857d7b7, 483 core-seconds
for the three corners; the tt figures also from an earlier run of the same bench on the same
leaves, identical.)

The split's quadrature error is that of its own mismatch and of the buffers' (the RC-CR stage is
exact for equal loads at every corner: 90.0 to 90.1 degrees in the design sweeps without
mismatch), plus a systematic -0.5 to -0.7 degree of the I buffer's alt side, whose shorted
gates still pass a little of the pins' clock in the mode (ppf_buf's header; 40 um of short).
Its amplitude error follows w R C over the corners (the kit's rppd and cap_cmim both high at
slow, both low at fast); the injection pairs compress it to +23 / -13 % of injected current,
and the locking leaves of it the mode's figures above.

**Not met: the base mode's drive at slow.** The I pair's injected first harmonic in the base
mode is 2 % and 4 % above the design before the split at tt and fast, and **4.8 % below it at
slow** (0.965 against 1.014 mA): the buffer's headroom at 1.14 V (its loads drop 0.6 V, its
tail keeps about 0.2 V). The brief's bar, that the base mode's drive must not get worse, is
therefore met at tt and fast and missed at slow; a lower load resistance or a higher gate bias
would trade the mode's gain for it (not tried).

Quadrature error: angle(Q) - angle(I) - 90 degrees of the first harmonics of the pairs'
differential gate voltages (positive: Q leads by more than 90); amplitude error |Q|/|I| - 1.
The worst is the sample of largest magnitude, with its sign.

## Input impedance at 7 GHz (the datasheet's)

The differential impedance that ref_p/ref_n present (the source's 50 ohm left out), from the
AC runs of the same bench, no mismatch; as R + jX and as a parallel R and C.

| mode | tt | slow | fast |
|---|---|---|---|
| base (qinj = 0) | 125.4 - j164.7 ohm (341.8 ohm // 87.4 fF) | 138.7 - j166.3 ohm (338.1 ohm // 80.6 fF) | 112.8 - j166.3 ohm (358.0 ohm // 93.6 fF) |
| quadrature injection (qinj = 1) | 34.0 - j98.6 ohm (319.5 ohm // 206.1 fF) | 35.8 - j92.6 ohm (275.2 ohm // 213.6 fF) | 34.1 - j104.9 ohm (357.0 ohm // 196.0 fF) |
| before the split (the I pair's coupling and the reference chain's buffer) | 133.8 - j1153.6 ohm (10.1 kohm // 19.4 fF) | 143.1 - j1163.8 ohm (9.6 kohm // 19.2 fF) | 137.6 - j1140.1 ohm (9.6 kohm // 19.7 fF) |

What changes for the source: in the base mode the pins now carry the split (its 0.2 kohm
resistors and 112 fF capacitors, whose outputs drive only the off in-sides of the two buffers)
and the I buffer's alt input (a 300 fF coupling capacitor into a 24 um gate) in place of the I
pair's own coupling: about 340 ohm in parallel with 87 fF differential at 7 GHz (tt), against
10 kohm and 19 fF before. The 50 ohm source then gives the pins 0.41 V peak differential at
7 GHz in place of 0.54 V (the design sweeps). In the mode the alt side's shorted gates put its
two coupling capacitors in series across the pins as well: about 320 ohm in parallel with
206 fF. The reference chain's input buffer, on the same pins, sees the smaller swing in both
modes (its delay against the oscillator chain's was not measured again here).

## Power and devices

Supply current of the injection path from the design sweeps of the injection path (scratch
decks of the same blocks as ppf_tb's, tt; not the lock bench's power row): the I buffer 2.2 mA
in both modes (2.65 mW), the Q buffer 2.2 mA and the Q pair's DAC 0.80 mA in the mode only:
about +2.7 mW in the base mode and +6.2 mW in the mode, against the power row's 20.24 mW at tt
(CI run of 460a20c). The lock bench was not run on this design.

Devices added to iresclk_analog: ref_ppf (4 rppd, 4 cap_cmim), two ppf_buf (10 MOS, 7 rppd /
rhigh and 6 cap_cmim each), the Q pair's inj_dac (16 MOS), a kit and2 (6 MOS) and a kit
inverter (2 MOS): 44 MOS and 34 kit resistors and capacitors, and 36 estimated wiring
capacitors. The quadrature bench's deck carries the same (its kit cells as CMOS lines).

## What was tried for the drive, and why the buffers have two inputs

docs/failures/ppf-split-weakened-the-injection-drive.md: the split alone, the split with
buffers of 34 and 50 units of tail, and a transmission-gate selector in front of the I pair.
