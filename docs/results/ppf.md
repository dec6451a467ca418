# The quadrature-injection mode's injection path: results

The quadrature-injection mode (iresclk specification, section Modes) splits the incoming clock
into I and Q and injects both tanks. Its injection path, as analog/iresclk_top.spice has it:

```
 ref_p/n ─┬─ ref_ppf (one RC-CR stage: I low-pass, Q high-pass, 90° apart for equal loads)
          │    ├─ I ─────► ppf_buf I (in side) ──┐
          └────┼─────────► ppf_buf I (alt side) ─┴─► inj_pair on I                ◄─ inj_dac (inj_en)
               └─ Q ─────► ppf_buf Q (in side) ────► inj_pair on Q (out_p on q_n) ◄─ inj_dac (qen)
   qen = inj_en AND qinj (kit and2 on vddd); qinjb (kit inverter on vddd) picks the buffers' side:
   base mode (qinj low): the I buffer on the pins (alt), the Q buffer off, the Q pair gated;
   quadrature-injection mode: both buffers on the split (in), both pairs on at the same code bits.
   Each buffer's tail switch (ppf_buf's port en) is on its pair's enable: the I buffer's on
   inj_en, the Q buffer's on qen; a gated pair's buffer is off.
```

Every figure is of the **schematic** (the transistor netlists of `analog/` on the IHP SG13G2
models in ngspice), with the drawn bank's capacitance-only extraction where the bench holds the
bank (**schematic, cap_bank extracted**), runs of 2026-12-21 on this machine. Each figure names
its command and commit. The present design is that of commit c665453 (later commits up to
3656685 change netlist headers, benches, the configuration and documents only; the devices of
analog/ are the same).
The section **History** at the end keeps the figures of the designs before, as they were
measured, each marked with its design; none of them is a figure of the present design.

## The present design (commit c665453)

What changed against the page's first runs (commit 857d7b7, the split as first built):
- **ppf_buf's tail switch.** Each buffer has a port en and a tail switch MTS (sg13_lv_nmos
  w=96u l=0.13u ng=48, in series with the tail unit's drain, its gate from en through two
  inverters). en low opens it: no tail current, the outputs at vdd, and (almost) no clock at
  the injection pair it drives. The I buffer's en is inj_en, the Q buffer's qen: the buffers
  no longer run through band search, loss of reference, or (the Q buffer) the base mode. The
  pairs' gate bias does not follow en (in_off and alt_off select the mode alone, static), so
  turning on moves no bias through rhigh. At 857d7b7 the buffer ran whenever its side was
  selected, inj_en or not.
- **The gated pair's short switch MSH, 8 um** (sg13_lv_nmos w=8u l=0.13u ng=4, between the
  gated pair's gates). It was 24 um at 857d7b7 and 64 um from commit d81503a (the gated bias at
  0.3 vdd, its channel there, holding the clock that the running buffer still put on the
  gated pair's gates); with the buffer off there is little left to short, and the smaller
  switch's junctions take less of the clock's swing at the gates while injecting
  (analog/inj_pair.spice, its sweep of the short's width).

The reasons and the sizing runs are in the headers of analog/ppf_buf.spice and
analog/inj_pair.spice; why it was needed, in docs/failures/base-mode-lock-range-fell-with-the-split.md.

### Block figures of the split (benches/blocks/ppf_tb.py)

The deck: bias_cgm, the incoming clock (the specification's source) on ref_p/ref_n with the
reference chain's input cml_buf on them, ref_ppf, both ppf_buf, both injection pairs with
their inj_dac at code 32, the pairs' drains held at vdd (the tanks' common mode, an AC
ground): loaded as in the IP but for the tanks; no tank and no bank in the deck
(**schematic**). Each
corner's models from benches/spice.py with the kit's mos, res and cap mismatch sections and
`.option seed=1..10`.

`python3 benches/blocks/ppf_tb.py --corner tt slow fast --samples 10 -j 2`, commit 95b3797
(the design of c665453), as analog/ppf_buf.spice's header gives it:

| figure | tt | slow | fast |
|---|---|---|---|
| quadrature error at the pairs' gates, worst of 10 samples (nominal) | **-1.08 deg** (-0.51) | **-1.46 deg** (-0.72) | **-1.28 deg** (-0.65) |
| the mode's drive: I / Q pair's gates, peak differential (nominal) | 0.255 / 0.259 V | 0.205 / 0.247 V | 0.285 / 0.242 V |
| the mode's injected first harmonic, I pair (nominal) | 0.81 mA | 0.60 mA | 0.99 mA |
| base mode: I pair's gates; injected first harmonic (nominal) | 0.448 V; **1.120 mA** | 0.411 V; **1.007 mA** | 0.451 V; **1.255 mA** |
| the same pair on the pins directly (the deck's "before": no split, no buffer) | 0.467 V; 1.084 mA | 0.474 V; 1.030 mA | 0.456 V; 1.197 mA |

The same bench once more for the figures that the header does not give, at nominal devices
and one mismatch sample (`python3 benches/blocks/ppf_tb.py --corner tt slow fast --samples 1
-j 1`, commit 3656685, the netlists of c665453; 111.2 core-seconds for the three corners; its
nominal figures above agree with the header's to the digits given):

| figure | tt | slow | fast |
|---|---|---|---|
| amplitude error at the pairs' gates, nominal | +1.46 % | +20.40 % | -14.98 % |
| the mode's injected first harmonic, I / Q pair, nominal | 0.806 / 0.816 mA | 0.599 / 0.701 mA | 0.990 / 0.884 mA |
| seed 1: quadrature error / amplitude error at the gates | -1.078 deg / +3.09 % | -1.458 deg / +22.26 % | -1.222 deg / -13.26 % |
| seed 1: quadrature error / amplitude error of the injected first harmonics (a diagnostic) | -1.235 deg / -0.09 % | -1.527 deg / +16.10 % | -1.705 deg / -11.82 % |

Seed 1 gives the header's worst of ten at tt and slow (-1.08 / -1.46 degrees). The
amplitude error under all ten samples was not run on this design (857d7b7: +5.62 / +25.87 /
-17.24 %, section History); at nominal it is that of 857d7b7 (+1.45 / +20.34 / -14.96 %): it
follows w R C over the corners (the kit's rppd and cap_cmim both high at slow, both low at
fast), and the injection pairs compress it on the injected current.

The nominal quadrature error is that of 857d7b7 to 0.01 degree (the systematic -0.5 to -0.7
degree of the I buffer's alt side, whose shorted gates still pass a little of the pins' clock
in the mode; 40 um of short, MSA). The worst of the 10 samples is larger than at 857d7b7
(-0.933 / -1.264 / -1.241 degrees), likely because the netlist has new devices (the tail
switches and their inverters), so that the same seeds draw other values; not separated
further. Limit of the row
quadrature_error_qinj: 4 degrees (stretch 1.5); the row is the quadrature bench's, on the
locked tanks, and was not run on this design (section History: 857d7b7 and the CI run of
de5c45f).

The base mode's drive: through its buffer the I pair injects 1.120 / 1.007 / 1.255 mA at code
32 (tt / slow / fast), against 1.088 / 0.965 / 1.223 mA at 857d7b7 (24 um short, buffer always
on) and 1.067 / 1.014 / 1.180 mA before the split (the pair on the pins, 24 um short): at slow
0.7 % below the design before the split (4.8 % below at 857d7b7), at tt and fast 5 % and 6 %
above. Against the same pair on the pins directly it is 2.2 % lower at slow and 3 % and 5 %
higher at tt and fast (the buffer's headroom at 1.14 V: its loads drop 0.6 V, its tail keeps
about 0.2 V).

Quadrature error: angle(Q) - angle(I) - 90 degrees of the first harmonics of the pairs'
differential gate voltages (positive: Q leads by more than 90); amplitude error |Q|/|I| - 1.
The worst is the sample of largest magnitude, with its sign.

### The buffers' current and their turn-on (benches/blocks/inj_tb.py --turnon)

`python3 benches/blocks/inj_tb.py --turnon`, commit c665453 (schematic with the drawn bank
extracted; the top's base-mode path from the pins, bias_cgm, the I pair with inj_dac at code 32
and its drains held at vdd, inj_en a 50 ps step at 1 ns), as analog/ppf_buf.spice's header
gives it:

| figure | tt | slow | fast |
|---|---|---|---|
| I buffer's supply current, off (en low: band search, loss of reference) | 0.023 mA | 0.022 mA | 0.027 mA |
| I buffer's supply current, on (injecting) | 2.153 mA | 1.980 mA | 2.432 mA |
| Q buffer's supply current in the base mode, both states of inj_en | 0.023 mA | 0.022 mA | 0.027 mA |
| after inj_en rises: the buffer's current within 5 % | 0.29 ns | 0.43 ns | 2.14 ns |
| the buffer's output first harmonic within 5 % | 2.29 ns | 2.43 ns | 2.00 ns |
| the injected first harmonic within 5 % (set by inj_dac's own turn-on) | 4.86 ns | 7.43 ns | 3.71 ns |
| the same with the buffer held on through band search (`--turnon --buffer-on`) | 5.57 ns | 8.00 ns | 4.29 ns |
| the buffer's output, peak differential, off / on (inj_pair.spice's header, the same run) | 0.030 / 0.53 V | 0.030 / 0.48 V | 0.032 / 0.54 V |
| the shared CML bias ib_cml's move at the turn-on | +20.0 mV | +16.9 mV | +23.5 mV |

Off, a buffer draws only its bias divider (vb, 22 uA); on, the I buffer draws 2.2 mA as at
857d7b7 (2.2 mA in both modes there, through band search too). So the base mode saves about
2.6 mW at tt through band search and every loss of reference, and the Q buffer draws its
divider's current alone in the base mode. The output's first harmonic overshoots by some 8 %
at once and settles with the injection pair's input as the pair's gates take their bias, well
within a comparison cycle (4.57 ns). The gating costs the turn-on nothing: the injected
harmonic settles no later than with the buffer held on (inj_dac's turn-on sets it). ib_cml
returns within some 3 ns; the chains' tails on it run some 10 % stronger for a few ns after
inj_en rises (in the top more gates share the line than in this deck; not measured there). A
first version of the gating, en folded into the buffer's off lines by a kit nand2 in the top
(commit 5dfbb9b), turned on in some 10 ns: 8 to 10 ns after inj_en rose the buffer still drew
0.41 / 0.15 / 1.37 mA of its 2.15 / 1.98 / 2.43 mA (`python3 benches/blocks/inj_tb.py
--turnon` at 78bb7a8); not kept.

### The injection pair behind its buffer (benches/blocks/inj_tb.py)

`python3 benches/blocks/inj_tb.py --corner tt slow fast`, commit 45eee90 (schematic with the
drawn bank extracted; the pair's clock through its ppf_buf from the pins as the top has it in
the base mode), from analog/inj_pair.spice's header; in brackets the 64 um short of the design
before behind the same buffer (the sweep at 5dfbb9b):

| figure | tt | slow | fast |
|---|---|---|---|
| injected first harmonic, code 32, drains held at vdd | 1.110 mA (0.995) | 1.000 mA (0.856) | 1.241 mA (1.128) |
| the gates' first harmonic, code 32, peak differential | 0.448 V (0.350) | 0.412 V (0.318) | 0.451 V (0.357) |
| gated residual (en low, the buffer off), % of code 32's injection | 0.384 % | 0.538 % | 0.283 % |
| the gates' residual, en low | 16 mV | 21 mV | 13 mV |

The gated residual of the design before (64 um short, the pair on the pins, the clock on the
gated pair's gates) was 1.15 / 1.87 / 0.72 % (inj_tb at d81503a).

### The base mode's lock range and the closed loop

The bank bench (`signoff sim signoff/iresclk.toml bank --corner CORNER -j 1`, commit c665453;
schematic, cap_bank extracted):

| figure | tt | slow | fast |
|---|---|---|---|
| half injection lock range (smallest of the three codes, inj_code 32) | **91.35 MHz** | **72.56 MHz** | **109.83 MHz** |
| bank_step (the largest in-band step over half the lock range; at most 1.0) | 0.3751 | 0.5385 | 0.2796 |
| spare codes below / above the band | 13 / 9 | 22 / 1 | 3 / 18 |
| the CI run of de5c45f (64 um short, the buffer running through band search): half lock range | 76.1 MHz | 58.9 MHz | 94.6 MHz |
| before the split (the CI run of 460a20c: the pair on the pins, 24 um short, gated at vss) | 90.45 MHz | 75.99 MHz | 106.68 MHz |

At slow the lock range is still 4.5 % below the design before the split; the preset margin
that this leaves is not met at slow (docs/datasheet.md, section Preset margin).

The closed loop (`SIGNOFF_PRESET=P signoff sim signoff/iresclk.toml lock --corner C --at
preset=P --at qinj=Q -j 1`; schematic, cap_bank extracted; slow, preset -1 at commit 45eee90,
the others at 95b3797 and fd65c2a, the same design; from
docs/failures/base-mode-lock-range-fell-with-the-split.md):

| corner, preset, mode | cycles_to_lock | cycles_to_flag | spur_dbc | total_mw |
|---|---|---|---|---|
| slow, -1, base (failed in the CI run of de5c45f: no lock) | 6 | 22 | -56.4 | 23.949 |
| slow, +1, base | 3 | 22 | -57.81 | 23.958 |
| fast, -1, base | 2 | 22 | -55.72 | 23.969 |
| tt, -1, quadrature injection (`--at qinj=1`) | 2 | 22 | -55.82 | 26.287 |

Every run locked within the rows' 30 cycles, the spur within -40 dBc (and its stretch -45).
Not run on this design: tt in the base mode (either preset), fast preset +1, and the mode's
preset +1; total_mw at slow and fast is a diagnostic (the power rows are judged at tt).

### Input impedance at 7 GHz

The differential impedance that ref_p/ref_n present (the source's 50 ohm left out), from the
AC runs of the same bench (`python3 benches/blocks/ppf_tb.py --corner tt slow fast --samples 1
-j 1`, commit 3656685, the netlists of c665453; schematic), no mismatch; as R + jX and as a
parallel R and C:

| mode | tt | slow | fast |
|---|---|---|---|
| base (qinj = 0) | 124.5 - j164.3 ohm (341.3 ohm // 87.9 fF) | 138.0 - j165.9 ohm (337.4 ohm // 81.0 fF) | 112.0 - j166.0 ohm (357.9 ohm // 94.1 fF) |
| quadrature injection (qinj = 1) | 34.0 - j98.6 ohm (319.6 ohm // 206.1 fF) | 35.8 - j92.6 ohm (275.3 ohm // 213.6 fF) | 34.1 - j104.9 ohm (356.8 ohm // 196.0 fF) |
| the deck's "before" (the present pair's coupling on the pins and the reference chain's buffer) | 187.8 - j1325.0 ohm (9.5 kohm // 16.8 fF) | 205.3 - j1351.7 ohm (9.1 kohm // 16.4 fF) | 189.1 - j1292.7 ohm (9.0 kohm // 17.2 fF) |

The pins' load in both modes is that of 857d7b7 within 0.5 fF (the tail switch sits behind the
buffer's pairs, and the off Q buffer's inputs were off before too): the split and the I
buffer's alt input, about 340 ohm in parallel with 88 fF at tt in the base mode, against 10
kohm and 19 fF before the split (857d7b7's figure, the pair's coupling with its 24 um short;
the deck's "before" with the present 8 um short reads 16.8 fF). The 50 ohm source then gives
the pins about 0.41 V peak differential at 7 GHz in place of 0.54 V (the design sweeps at
857d7b7; the load has not changed since).

### Devices

Against 857d7b7, each ppf_buf carries five MOS more (the tail switch MTS and its two inverters:
15 MOS, 8 kit resistors, 5 cap_cmim and 13 estimated wiring capacitors each), and each
inj_pair's MSH is 8 um (12 fingers of 2u at 857d7b7, 4 now). Devices of the path in
iresclk_analog: ref_ppf (4 rppd, 4 cap_cmim), two ppf_buf (30 MOS), the Q pair's inj_dac (16
MOS), a kit and2 (6 MOS) and a kit inverter (2 MOS): 54 MOS and 34 kit resistors and
capacitors, and 42 estimated wiring capacitors.

## History

The figures below are of the designs before c665453, kept as they were measured; each names
its commit. At commit 857d7b7 (this page's first runs) ppf_buf had no tail switch (the buffer
on whenever its side was selected, through band search too) and the gated pair's short switch
was 24 um; from commit d81503a on the short switch was 64 um, the buffer still running, until
c665453. Where a section below says "this design" or "the present design", it means 857d7b7.

The mode's rows on the 64 um design, the CI run of de5c45f (`/usr/bin/time -v bash .ci/run` in
a fresh clone; schematic, cap_bank extracted): quadrature_error_qinj 1.536 / 2.015 / 1.261 deg at
tt / slow / fast (at most 4; the stretch row's 1.5 missed at tt and slow), lock_time_qinj 4
and lock_flag_time_qinj 23 cycles, power_qinj 26.36 mW; the base mode's half lock range 76.1 /
58.9 / 94.6 MHz, and the base mode's lock at slow, preset -1, failed
(docs/failures/base-mode-lock-range-fell-with-the-split.md). The quadrature bench was not run
on the present design.

### 857d7b7: The mode's row: quadrature_error_qinj (quadrature bench, SIGNOFF_QINJ = 1)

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

### 857d7b7: The base mode's figure before and after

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

### 857d7b7: The base mode's other benches

`signoff sim signoff/iresclk.toml bank --corner tt -j 1 --out build/signoff/b_tt` (commit
857d7b7 with the bench's qinj tie; schematic, cap_bank extracted; 525 core-seconds): codes below
the band 13, above it 9, bank step over half the lock range **0.390** (CI run of 460a20c: 13, 9,
0.3771). The largest in-band gap is 34.05 MHz (codes 9 and 8) and the smallest half lock range
87.31 MHz (codes 9, 13, 18: 87.64, 87.39, 87.31), so the lock range at the injection code in use
is about 3 % narrower than before, although the I pair's injected first harmonic is 2 % larger
(ppf_tb's drive figures below): the drive's waveform now comes from the buffer, not from the
pins' 25 ps edges. The lock bench (the closed loop) was not run on this design.

### 857d7b7: Block figures of the split (benches/blocks/ppf_tb.py)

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

### 857d7b7: Input impedance at 7 GHz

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

### 857d7b7: Power and devices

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
