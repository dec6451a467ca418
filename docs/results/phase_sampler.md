# Phase sampler (osc_ph)

The phase sampler gives the logic (rtl/lock_det.sv) the oscillator's phase against the
incoming clock as a 2-bit Gray code, `osc_ph[1:0]`, one new code a `clk_ctl` cycle. It is a
level of instances, `analog/osc_ph_top.spice` (subcircuit `osc_ph`: two sa_cmp and kit
standard cells, with the same again as a dummy), and taps inside the leaf
`analog/cml_div2.spice`. The top level `iresclk_analog` brings the code out as its last two
ports, `osc_ph0 osc_ph1` (bit 0, bit 1; CMOS on `vddd`), and the closed-loop deck
(benches/loop.py) feeds them to the logic's `osc_ph[0]` and `osc_ph[1]`.

Every figure here comes from the **schematic** (the lock bench's runs: schematic with the
bank's capacitance-only extraction, as signoff simulates it) and names its run.

## Topology

```
osc_chain:  cml_buf - cml_div2 - cml2cmos - 4 x tspc_div2 - fb - tspc_div2 - clk_ctl
                         | taps tm (master), ts (slave)
                         v
            sa_cmp x2  (clock: NOT ref, kit sg13g2_inv_1)  -> 2 x sg13g2_dfrbpq_1 on clk_ctl -> osc_ph0, osc_ph1
ref_chain:  cml_buf - cml_div2 - cml2cmos - 4 x tspc_div2 - ref - ...
                         | taps (the same leaf)
                         v
            sa_cmp x2  (clock: NOT fb, kit sg13g2_inv_1)   outputs open: the dummy
```

- **Taps** (inside cml_div2, on both latches): a differential NMOS pair (w=2u l=0.13u) on the
  latch's two nodes, a tail of two bias units from the chain's own `ibias` (w=4u l=0.26u,
  100 uA in saturation, some 80 uA in the divider at tt), rppd loads of about 4 kohm (w=1u l=15.3u) and a cap_cmim of about 25 fF
  (4u x 4u) on each output; ports `tm_p tm_n ts_p ts_n`. The samplers read the taps, not
  the latches: a sampler straight on a latch node loads it with some 15 fF of input pair and
  kicks it at every sampling edge (docs/failures/osc_ph-sampler-on-latch-nodes.md); the tap
  puts some 3 fF of gate on each latch node. The pair's width is that of 25 uA/um at its
  balance (row l=0.13, vov 0.175 V of the typical gm/ID table), so the latch's swing switches
  it fully; the load gives 0.4 V fully switched with the outputs between about 0.8 and 1.2 V;
  the capacitor holds the sampler's precharge kick-back, which lifted undamped taps to
  1.55 V, near the kit's 1.6 V rating (docs/failures/osc_ph-tap-kickback-overshoot.md).
- **Samplers**: the project's sa_cmp, unchanged, one on each tap (master to bit 0, slave to
  bit 1), both clocked by a kit sg13g2_inv_1 on `ref`: sa_cmp evaluates on its clock's rising
  edge, so the samples are taken on ref's falling edge, half a comparison period from the
  rising edges that bbpfd compares, and `ref` carries one inverter input rather than two
  sampler clocks.
- **Retiming**: a kit sg13g2_dfrbpq_1 a bit on `clk_ctl`'s rising edge, D = the sampler's
  `out_p`, reset held high by a kit sg13g2_tiehi: the synchroniser's first stage
  (iresclk_ctrl's input register is the second). Each `clk_ctl` period the flops take the
  later of the period's two samples: one new code a cycle.
- **The dummy**: a kit inverter on `fb` clocks two more sa_cmp on the reference chain's taps
  (the same leaf, so the same taps). `fb` and `ref` then carry the same loads, and both
  chains' dividers the same tap loads and the same kick-back (two samplers' evaluation and
  precharge once a comparison period); bbpfd compares `fb` and `ref`, so the chains carry the
  same loads up to their 218.75 MHz outputs. The kick-backs do not land at the same point of
  the two chains' cycles: the samplers kick the oscillator chain's taps on `ref`'s edges, d
  before `fb`'s own, and the dummy kicks the reference chain's on `fb`'s edges, d after
  `ref`'s, where d is `fb`'s locked offset from `ref` (0.22 to 4.23 ns in the runs below;
  section Timing of the edges). They coincide only for d = 0 or half the comparison period: the dummy matches
  the kicks in size and number, not in timing (what the difference costs the detector's
  comparison was not measured). The dummy samplers' outputs are left open (a sampler's
  output load does not reach its inputs). A lighter dummy (unclocked samplers, or gate
  capacitance only) would save two sa_cmp but leave one chain without the kick-back the
  other sees.

## The code

The divide-by-2's latches step through (master, slave) = 00, 10, 11, 01 as the oscillator
advances, one latch a half oscillator cycle (the master copies the inverted slave while
`clk_p` is high, the slave copies the master while `clk_n` is high). With bit 0 = master
and bit 1 = slave, `osc_ph` = {slave, master} runs 00 -> 01 -> 11 -> 10 -> 00 as the
oscillator gains phase on the incoming clock: +1 a step, as rtl/lock_det.sv counts it; the
other way -1. A step is half an oscillator cycle (71.4 ps at 7.0 GHz); four states are two
oscillator cycles. Both bits are read with the same polarity, so a common inversion (or any
other starting state) moves the code by whole states and never reverses its direction; a
swapped or singly inverted bit would reverse it, which the block bench's walk catches (and
its tests: tests/test_div_measure.py). Locked, the phase against the incoming clock is
constant, and the code holds the state that the chains' starting states give, or dithers
between two neighbours when the sampling edge sits on a latch transition.

## Timing of the edges

- Sampling: ref's falling edge, through one kit inverter. The samplers' outputs change 354 ps
  (tt), 576 ps (slow) and 276 ps (fast) after it, on average over the changes of the block
  bench's run (phase_sa_delay_ps); a decision on a small tap difference takes longer.
- Retiming: `clk_ctl` rises one tspc_div2 delay after every second rising `fb` edge. Where that
  lands against the samples is set by `fb`'s offset from `ref`, and that offset, locked, is a
  whole number of oscillator cycles fixed by the two divide-by-32 chains' starting states,
  which nothing in the loop aligns, plus the I tank's locked phase lag behind the incoming
  clock (the chains' own delays match: in the lock bench's tt runs of ae129c3,
  docs/results/lock.md, 1213.7 ps = 8 cycles and a lag of 178.2 degrees, 70.7 ps, to 0.1 ps,
  and 1656.8 ps = 11 cycles and 217.1 degrees to 0.8 ps): `fb` rose 2.78 ns (tt), 1.64 ns
  (slow) and 0.22 ns (fast) after `ref` in the lock bench's runs below, 1.21 and 1.66 ns in
  those tt runs, and 3.95 / 3.21 / 4.23 ns in the block bench's. So no choice of sampling edge keeps a sampler's output change away from the
  retiming edge for every start. With the tt lock run's offset a change of a sampler's
  output would come some 0.2 ns before a `clk_ctl` edge (ref's falling edge 2.29 ns after its
  rising edge, the decision some 0.35 ns later, the `clk_ctl` edge a tspc_div2 delay of some
  0.09 ns after fb's at 2.78 ns), with the slow run's offset some 1.1 ns after one, with the
  fast run's some 2.3 ns from one. What makes that harmless: locked away from a boundary the
  code holds, and a repeated decision leaves a sampler's output as it is (at tt in the block
  bench each output changed once for each code step); on a boundary a sampler's output can
  change from one sample to the next (it alternated at every ref edge in the block bench's
  middle hold at slow and fast), but only one bit changes (Gray), which the kit flop takes old
  or new, so the code holds or dithers between two neighbours, and the second stage gives a
  metastable first flop a whole `clk_ctl` period (9.14 ns) to resolve; in a walk the two
  bits come from one sampling edge, so a flop that takes the old bit while the other takes
  the new still gives the old or the new code. In the block bench's runs the least time
  from a sampler's output change to the next `clk_ctl` edge was 1.19 ns (tt), 1.56 ns (slow)
  and 1.54 ns (fast), for those runs' offsets.

## Current

- Taps: 0.165 mA a divider at tt, 0.20 mW (the chain part of benches/blocks/div_tb.py at
  7.0 GHz: 2.942 mA for the oscillator chain with the taps against 2.777 mA before them,
  docs/results/div.md); three dividers carry them (both chains and the Q tank's dummy
  divider), some 0.50 mA, 0.59 mW at tt. The tails sit near their triode edge and draw less
  than their two bias units: 0.116 mA a divider at slow and 0.170 mA at fast at the chain's
  margin point. The tails' own current, read through a 0 V source in each in a scratch
  transient of a copy of the front end (cml_buf from a 7 GHz stand-in, the divider, cml2cmos,
  one tspc_div2, the taps loaded by two sa_cmp clocked at 218.75 MHz, the bias from an ideal
  50 uA into a unit diode; schematic, nominal devices, 2026-12-20, averaged over one
  comparison period), agrees: 0.171 mA a divider at tt (0.087 master, 0.084 slave), 0.158 at
  slow, 0.182 at fast at 7.0 GHz. The phase sampler's netlist had said 0.21 mA a divider; it
  now gives the 0.165 mA of the chain run.
- Samplers, inverters, flops: 0.0736 mA at tt (88 uW), 0.0693 mA at slow, 0.0825 mA at fast
  (phase_sampler_ma, on their own supply source in the block bench).
- The closed loop's supply power at tt (below): 20.17 mW (the row's limit 32 mW).

## Figures

### Block bench (schematic)

`python3 benches/blocks/div_tb.py --corners CORNER --only phase --workdir DIR`, bench and
circuits of commit f922e5a (the runs at tt and slow were made with its code before it was
committed with one comment more), 2026-12-20, run folders DIR/CORNER. Both whole chains at
7.0 GHz with the phase sampler between them, from the bench's own sources (the tank stand-in,
a 7 GHz sinusoid at the vdd common mode, 0.45 V peak a side behind 25 ohm, whose phase follows
a schedule; the incoming clock's trapezoid, 250 mV peak a side about 0.8 V behind 50 ohm):
120 input cycles of start-up, then hold (3 clk_ctl periods), walk up 4.33 states (the
oscillator 32.8 MHz fast, 0.6 states a period), hold, walk down 1.67 states, hold, 2 periods
more. The three holds sit 0, 0.33 and 0.67 of a state apart (three sampling phases at zero
offset).

| figure | tt | slow | fast |
|---|---|---|---|
| codes read (one a clk_ctl period) | 20 | 20 | 20 |
| up walk: steps +1 / -1 / 2, states visited | 4 / 0 / 0, 4 | 4 / 0 / 0, 4 | 4 / 0 / 0, 4 |
| down walk: steps -1 / +1 / 2 | 2 / 0 / 0 | 1 / 0 / 0 | 1 / 0 / 0 |
| holds a / b / c: span (states), samples | 0 / 0 / 0, 3 each | 0 / 0 / 0, 3 each | 0 / 0 / 0, 3 each |
| jumps of 2 in the run | 0 | 0 | 0 |
| phase_code_ok | 1 | 1 | 1 |
| fb / clk_ctl / ref / ref_tick (input cycles a period), phase_chain_ok | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 |
| osc / ref chain current (taps included) | 2.946 / 2.919 mA | 2.472 / 2.446 mA | 3.386 / 3.357 mA |
| sampler, inverters and flops | 0.0736 mA | 0.0693 mA | 0.0825 mA |
| highest tap voltage, osc / ref chain | 1.261 / 1.261 V | 1.145 / 1.144 V | 1.387 / 1.388 V |
| sampler decision after ref's falling edge (mean) | 354 ps | 576 ps | 276 ps |
| least time, sampler output change to the next clk_ctl edge / clk_ctl edge to the next change | 1.19 / 3.15 ns | 1.56 / 2.73 ns | 1.54 / 2.87 ns |
| sampler output changes in the run (code steps) | 6 (6) | 11 (5) | 11 (5) |
| fb after ref (this run's chains) | 3.95 ns | 3.21 ns | 4.23 ns |
| core-minutes | 13.1 | 12.1 | 13.2 |

The codes of the tt run (sampling time in ns: schedule's phase in states, bit 1 bit 0): 24.7:
0.00, 01; 33.8: 0.00, 01; 43.0: 0.00, 01; 52.1: 0.49, 01; 61.3: 1.09, 11; 70.4: 1.69, 11;
79.5: 2.29, 10; 88.7: 2.89, 10; 97.8: 3.49, 00; 107.0: 4.09, 01; then 01 held at 4.33; 143.5:
3.97, 01; 152.7: 3.37, 00; 161.8: 2.77, 10; then 10 held at 2.67. The code steps once a state
of the schedule, +1 while the oscillator gains phase and -1 while it loses it, and the two
walks agree on where the boundaries lie: the up walk's four steps put them between 0.89 and
1.09 states past the schedule's whole numbers, the down walk's two between 0.77 and 0.97
(where they lie at all depends on the chains' starting states and the taps' and samplers'
delay, the same for both bits).

At tt each sampler output changed once for each code step (a repeated decision leaves the
output as it is). At slow and fast the middle hold (b) put the sampling point on a boundary
of the master latch: from 113 ns (slow) and 120 ns (fast) to the end of the hold the master's
sampler alternated at every ref falling edge, 4.57 ns apart (its decisions 579 to 587 ps and
275 to 296 ps after the edge), so the two samples of each clk_ctl period differed; the flop,
which takes one of the two, held the code (span 0), and the logic saw no dither at all. The
regular alternation, rather than a random one, points to something that repeats every
clk_ctl period, such as the clk_ctl-domain cells' activity on the shared bias node; it was
not traced further.

A scratch run of the same tt deck with at most 50 time steps a 7 GHz cycle (the bench's
chain parts' step) gave the same codes at the same sampling times over the 18 samples it had
(its run ended two periods sooner), the chains' currents within 0.01 % and the tap peak
within 0.1 mV, in 16.7 core-minutes; the phase part uses 25 steps a cycle.

### Closed loop (schematic, cap_bank extracted)

`signoff sim signoff/iresclk.toml lock --corner CORNER --at preset=-1 -j 1`,
2026-12-20, circuits and benches of commit 4e6c2f6 run from a copy of
the worktree in which the lock bench's list of saved vectors had four more
(`v(osc_ph0) v(osc_ph1) v(xana.fb) v(xana.ref)`, which change no figure), so that the code and
the chains could be read from the run's waveforms. The logic reads the transistors' `osc_ph`.

| figure | tt | slow | fast |
|---|---|---|---|
| band-search / preset / amplitude code | 13 / 12 / 30 | 5 / 4 / 57 | 22 / 21 / 15 |
| starting error | 122.5 deg | 118.4 deg | 122.2 deg |
| cycles_to_lock / cycles_to_flag (at most 30) | 2 / 20 | 2 / 20 | 2 / 20 |
| spur (at most -40 dBc) | -82.11 dBc | -87.87 dBc | -78.56 dBc |
| total power (at most 32 mW at tt) | 20.17 mW | 21.66 mW | 20.71 mW |
| oscillator chain: input cycles per fb / clk_ctl period over the run | 32 (21 periods) / 64 (11) | 32 (21) / 64 (11) | 32 (21) / 64 (11) |
| reference chain: incoming cycles per ref period, from its second edge after the clock starts | 32 (21 periods) | 32 (21) | 32 (21) |
| osc_ph from enable (one code a clk_ctl cycle) | 10, held (11 codes) | 11, then 10 held | 00, then 01 held |
| osc_ph after lock (from 2 clk cycles after cycles_to_lock) | 10 only, 8 codes | 10 only, 8 codes | 01 only, 8 codes |
| fb after ref, locked | 2.78 ns | 1.64 ns | 0.22 ns |
| core-minutes | 19.0 | 19.3 | 19.1 |

The same command in the worktree at commit 217efca (the committed lock bench, without the
four extra saves; 17.8 / 19.1 / 17.6 core-minutes) gave the same starting errors, cycles_to_lock 2, cycles_to_flag 20, spur
and power to every digit printed at each corner; signoff printed the seven base-mode rows it
holds for each run (lock_time, lock_flag_time and their typical rows, spur, spur_stretch,
power) as met on the schematic. The quadrature-injection runs that signoff adds exited 2 (the
mode is not built).

The codes were read 0.5 ns before each `clk_ctl` rising edge from the run's waveforms
(scratch script, not part of the project). At slow and fast the one step after enable is +1,
the direction of an oscillator one bank code fast (preset -1) gaining phase while it pulls
in; no jump of two and no code between the rails at any reading.

## Not run

- The phase part was run at the three corners once each; no mismatch, supply or temperature
  sweep, and no run with the chains in other starting states (the offset of `fb` from `ref`
  and so the sampling edge's place against `clk_ctl` changes with them).
- The closed loop at preset +1, and the lock bench's own committed form with these circuits
  (the runs above are of a copy with four saved vectors more, no other change).
- No extraction: the taps, samplers and flops are schematic; their wiring capacitances are
  estimates (`Cw_*`).
- The bank, quadrature, monitor, model and compare benches were not run with the taps (their
  decks hold cml_div2 with the taps left open; the lean deck of benches/bank.py leaves the
  phase sampler out).
- The buffer, divider and range parts of benches/blocks/div_tb.py were not run on the tapped
  divider; the margin part was run at the three corners and the chain part at tt only
  (docs/results/div.md).
