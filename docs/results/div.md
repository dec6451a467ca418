# Divider chains: margin, counts, current

Every figure here comes from the **schematic** (the transistor netlists of `analog/` on the IHP
SG13G2 models; nothing is extracted) and names its run. All runs are of 2026-12-19, bench
`benches/blocks/div_tb.py` outside signoff (its own corner headers, `benches/spice.py`), one
ngspice process at a time, a run folder a corner. The circuits are those of
commit ece52a7 (cml_div2, cml2cmos, tspc_div2, osc_chain, ref_chain); the bench is that of
9392347, which differs from ece52a7 only in the length of the 7.0 GHz chain run (the tt margin
run was made with ece52a7's bench: the same margin code).

## The range's crossings: both chains on bias_cgm (2026-12-23)

The row chains_divide of signoff/iresclk.toml (bench `benches/chains.py`): both chains as
iresclk_analog wires them, their ib from bias_cgm (not a stand-in current), with every load of
fb, ref, clk_ctl, ref_tick and the dividers' taps, the package and the on-die decoupling; the
oscillator chain from a stand-in of the I tank (7.0 GHz, 0.45 V peak a side, 150 ohm), the
reference chain from the incoming clock (50 ohm, 25 ps edges); from the operating point, 48
input cycles of start-up, then 192 counted. The figure: periods of each chain's first
tspc_div2, fb, ref and clk_ctl that are not their ratio of input periods (within half an input
period), or missing. At each crossing of tt, ss and ff (each with its corner's passives and
wires) with 1.14 and 1.26 V and -40 and 125 C. Schematic.

`signoff sim signoff/iresclk.toml chains -j 7` at 938dc23 (cml2cmos with stage 0):

| crossing | wrong periods | first tspc_div2 edges, osc / ref (due) | fb / ref edges (due) | clk_ctl edges (due) | cml_div2 swing osc / ref (V pp differential) | ib_cml (V) |
|---|---|---|---|---|---|---|
| tt temp=-40 vdd=1.14 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 0.905 / 0.892 | 0.5534 |
| tt temp=-40 vdd=1.26 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 1.100 / 1.085 | 0.5564 |
| tt temp=125 vdd=1.14 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 0.982 / 0.951 | 0.5474 |
| tt temp=125 vdd=1.26 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 1.201 / 1.175 | 0.5540 |
| slow temp=-40 vdd=1.14 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 0.791 / 0.786 | 0.5905 |
| slow temp=-40 vdd=1.26 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 0.979 / 0.976 | 0.5935 |
| slow temp=125 vdd=1.14 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 0.870 / 0.850 | 0.5786 |
| slow temp=125 vdd=1.26 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 1.094 / 1.077 | 0.5849 |
| fast temp=-40 vdd=1.14 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 1.038 / 1.017 | 0.5174 |
| fast temp=-40 vdd=1.26 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 1.232 / 1.208 | 0.5203 |
| fast temp=125 vdd=1.14 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 1.068 / 1.019 | 0.5222 |
| fast temp=125 vdd=1.26 | 0 | 48 / 48 (48) | 6 / 6 (6) | 3 (3) | 1.279 / 1.235 | 0.5293 |

The cml2cmos before (its input stage a self-biased inverter; the sources of c6fb9c2 with the
bench of 938dc23, `python3 benches/chains.py --corner slow --vdd 1.14 --temp -40`): at ss,
1.14 V, -40 C **108 wrong or missing periods**, the first tspc_div2s 13 (osc) and 10 (ref) of 48
edges, fb 2 and ref 1 of 6, clk_ctl 1 of 3, the dividers' swing 0.803 / 0.796 V. The cause
and the converters tried: docs/failures/vertex-ss-cold-low-supply-chains-stall.md.

The same deck at other input frequencies (scratch runs of 2026-12-23 that set the bench's
frequency, at 938dc23's sources; 0 = no wrong period): 8.3 GHz at tt 0, 8.0 and 8.2 GHz at slow
0 and 0, 8.6 GHz at fast and at ff, 1.26 V, 125 C 0 and 0, 6.0 GHz at slow, fast and ss, 1.14 V,
-40 C 0, 0 and 0; at ss, 1.14 V, -40 C 7.7 GHz 0 and **7.9 GHz 84** (the first tspc_div2s 22 and
28 of 48 edges; cml2cmos's duty cycle 0.34 / 0.36). So at that crossing the chains divide up to
between 7.7 and 7.9 GHz, under the project's 1.1 times the highest code's frequency (that code's
frequency at ss, 1.14 V, -40 C was not measured; at slow it is 7.184 GHz, target 7.902 GHz). At
the three corners the margin points of the sections below still pass. The margin by bisection
(below) was not run again on stage 0.

## With the gated output stage (2026-12-22)

cml2cmos's output stage is a NAND2 with `en` (analog/cml2cmos.spice), driven by ref_det's `ok`
in the reference chain and tied to the supply in the oscillator chain, so that a stopped
incoming clock stops ref and ref_tick (docs/results/ref_stop.md). `python3
benches/blocks/div_tb.py --corners CORNER --only chain,margin --workdir DIR`, a process a
corner, on the working tree of the commit that sized the stage to the inverter's transfer
curve (schematic; the chain deck now includes ref_det, analog/ref_chain_top.spice); the chain
part also on commit 9307b6a, the chain before (`--only chain`, the inverter):

| figure | tt | slow | fast |
|---|---|---|---|
| fb / clk_ctl / ref / ref_tick (input cycles a period) at 7.0 GHz, chain_ok | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 |
| cml2cmos duty cycle, osc / ref (9307b6a) | 0.505 / 0.507 (0.501 / 0.502) | 0.507 / 0.507 (0.502 / 0.503) | 0.500 / 0.502 (0.497 / 0.499) |
| cml2cmos stage delay, osc (9307b6a) | 153.3 ps (151.8) | 205.7 ps (204.6) | 113.0 ps (111.7) |
| input to fb / ref delay | 546.3 / 547.0 ps | 740.2 / 742.0 ps | 415.3 / 415.9 ps |
| delay mismatch osc - ref (9307b6a) | -0.74 ps (-0.72) | -1.80 ps (-1.67) | -0.61 ps (-0.44) |
| osc / ref chain current at 7.0 GHz (9307b6a) | 2.961 / 3.088 mA (2.942 / 2.919) | 2.482 / 2.592 mA (2.469 / 2.445) | 3.402 / 3.546 mA (3.381 / 3.357) |
| both chains count right at the margin point (8.3 / 8.0 / 8.6 GHz) | yes | yes | yes |
| oscillator chain counts right at 6.0 GHz | yes | yes | yes |
| core-minutes (chain and margin) | 10.8 | 10.8 | 10.9 |

Against 9307b6a the reference chain draws 0.17 / 0.15 / 0.19 mA more at tt / slow / fast
(ref_det's 0.11 to 0.13 mA at rest, more with the clock there, whose rectifier's current then
rises several times, and the gated stage) and the oscillator chain 0.019 / 0.013 / 0.021 mA
more (the gated stage). The stage's sizes were set on chain runs at slow against the
inverter's duty cycle and delay and on the front end's DC point (the cuts tried are in
cml2cmos's header; docs/failures/cml2cmos-gated-stage-moved-the-dc-state.md): the two chains
keep one delay, and the duty cycle into the first tspc_div2 stays within 0.005 of the
inverter's. The frequency margin by bisection (below) was not run again with the gated stage.

## Frequency margin by bisection (2026-12-21)

**Schematic** (the chain leaves of `analog/` and the two chain levels on the IHP SG13G2
models, nothing extracted), bench `benches/blocks/div_margin.py` of commit ed10f62 (the runs
before it on f8f19b1, whose decks and search are the same), outside signoff with the bench's
own corner headers, one ngspice process at a time:

    python3 benches/blocks/div_margin.py --workdir DIR [--corners C] [--chains CH] [--only high|low]

(`make div-margin` runs every corner and chain into build/div_margin; the runs here were made
as several invocations into one folder, listed under Cost.)

**What is searched.** A chain fails at an input frequency when any of its ratios is wrong,
counted as div_tb counts them (its bench_chain: 120 input cycles of start-up, then 640
counted; every whole output period in the window must hold 32 input cycles at fb and ref, 64
at clk_ctl, 256 at ref_tick). Each chain runs alone in div_tb's chain deck (its outputs each
loaded by a kit flop's clock pin, its own supply source, bias from a diode-connected unit NMOS
fed 50 uA), from div_tb's sources:
- **osc**: the oscillator chain from the tank stand-in (sinusoid at the vdd common mode behind
  25 ohm a side) at the corner's tank swing: the I tank's swing at code 0 (the highest
  free-running frequency) at the amplitude code in use, from the bank bench of the CI run of
  460a20c (schematic, cap_bank extracted; amplitude codes 30 / 57 / 15): 1.0720 / 1.1302 /
  0.9969 V peak differential at tt / slow / fast, **0.5360 / 0.5651 / 0.4984 V peak a side**.
  div_tb's own parts keep 0.45 V.
- **osc_low**: the same chain at the lowest tank swing in use, the smallest of the 32 codes in
  the same runs (code 31 at every corner): 0.8880 / 0.8790 / 0.8581 V peak differential,
  **0.4440 / 0.4395 / 0.4290 V peak a side**.
- **ref**: the reference chain from the incoming clock's source as the specification gives it
  (trapezoid around 0.8 V, 250 mV peak a side, 25 ps 20-80 % edges, 50 ohm a side); its swing
  does not move with the corner. The trapezoid keeps a flat top only below 12.0 GHz, so its
  range stops at 11.8 GHz (div_tb's clock source now refuses a shorter period).

**The search.** On a 50 MHz grid (the resolution: each edge below is a passing and a failing
frequency 50 MHz apart, where the table does not say otherwise), bisection, each phase
bounded to 10 steps by count:
1. a screen on div_tb's front end (cml_buf, cml_div2, cml2cmos, two tspc_div2 on the same
   source, 300 input cycles, ratio 2 at each stage after the 120 of start-up), bisected
   between 7.0 GHz (divides) and the top of the range (13.4 GHz; ref 11.8 GHz);
2. the whole chain, counted as above, at both ends of the screen's last bracket; when the
   whole chain disagrees with the screen, the bisection goes on on whole-chain runs alone.
The frequencies reported are whole-chain counts only; the screen only steers (at tt it failed
at 10.80 GHz where the whole chain divides; at slow it passed at 8.25 GHz where the reference
chain fails). Bisection assumes one edge: no whole-chain run contradicted the edges below (a
fail under a pass).
Tests: tests/test_div_margin.py (known edges, both directions, the step bound, the screen
disagreeing either way, bad input).

### High edge

| corner | chain, source | target 1.1 x free_max | whole chain divides at / fails at | ratios at the failing point | margin of the passing point over the target | front-end screen: divides / fails | whole-chain runs | chain current at the passing point |
|---|---|---|---|---|---|---|---|---|
| tt | osc, tank stand-in 0.5360 V peak a side (code 0) | 8.1750 GHz | 10.80 / 13.40 GHz (bracket not narrowed: stopped) | 51 / 102 (at 13.40) | at least +32.1 % | 10.75 / 10.80 GHz | 3 | 2.918 mA |
| slow | osc, tank stand-in 0.5651 V peak a side (code 0) | 7.9022 GHz | 8.35 / 8.40 GHz | 0 / 0 | +5.67 % | 8.35 / 8.40 GHz | 2 | 2.423 mA |
| slow | osc, tank stand-in 0.4395 V peak a side (lowest, code 31) | 7.9022 GHz | 8.35 / 8.40 GHz | 0 / 0 | +5.67 % | 8.35 / 8.40 GHz | 2 | 2.382 mA |
| slow | ref, incoming clock 0.25 V peak a side | 7.9022 GHz | 8.20 / 8.25 GHz | 0 / 256 | +3.77 % | 8.25 / 8.30 GHz | 5 | 2.387 mA |
| fast | osc, tank stand-in 0.4984 V peak a side (code 0) | 8.4310 GHz | 11.95 / 12.00 GHz | 56 / 112 | +41.74 % | 11.95 / 12.00 GHz | 2 | 3.656 mA |

*Target*: div_tb's margin_target_ghz, 1.1 times its free_max_ghz (code 0's free-running
frequency, 7.4318 / 7.1838 / 7.6645 GHz: the bank bench of the CI runs of 2eda9bd and 460a20c
give the same). *Margin*: the highest frequency at which the whole chain divides, over the
target. A ratio of 0 means the output's periods held unequal input-cycle counts. Chain
current: the chain's supply source, averaged over the counted window.

**Every chain and corner run meets 1.1 times code 0's frequency**, and no block was changed
(so the divider figures, the phase sampler's case and the osc bench were not re-run): the
oscillator chain divides to at least 10.80 GHz at tt (+32 %) and to 11.95 GHz at fast (fails
at 12.00, +41.7 %); at slow,
the corner in question, the oscillator chain divides to 8.35 GHz (fails at 8.40) at both its
swings, +5.7 % over the 7.902 GHz target, and the reference chain to 8.20 GHz (fails at 8.25),
+3.8 %. The earlier statement (both chains right at 8.0 GHz, +1.2 %) was a single point; the
edge is 0.30 to 0.45 GHz above it. The reference chain fails 0.15 GHz below the oscillator
chain at slow: its input is the incoming clock's 250 mV a side around 0.8 V, not the tank's
0.44 to 0.57 V around vdd. At slow the swing of the tank stand-in does not move the edge: code
0's swing (0.5651 V a side) and the lowest in use (0.4395 V) give the same 8.35 / 8.40 GHz.

What fails at the edge (slow, oscillator chain, 8.40 GHz, read from the waves of the failing
run): cml2cmos's output reaches only -0.01 to 0.98 V (vdd 1.14 V) with a duty cycle of 0.45,
and the first tspc_div2, clocked by it at 4.2 GHz, begins after some 140 input cycles to miss
an edge in every third period (periods of 4, 4, 8 input cycles). That is the same pair of
stages, the converter and the first TSPC cell, that limited the earlier design at slow
(design-failure note "Divider chains: no margin above the highest code's frequency at the slow
corner"). The screen of div_tb's range part (110 cycles) passed at 8.40 GHz where the whole
chain failed, since that edge-missing starts late (design-failure note "Divider bench: the
front end's range check passed where the whole chain fails"); the range part's span in the
section "The front end: range, swing, currents, self-oscillation" below is the front end's over 110 cycles, not the chain's.

### Low end

At slow alone: `--corners slow --chains osc_low,ref --only low` (commit ed10f62), the whole
chain at 5.0 GHz, the bottom of the range swept (below the lowest code's 6.28 GHz there): the
oscillator chain at the lowest swing (0.4395 V a side) counts 32 / 64, the reference chain
32 / 256: **no low-frequency failure down to 5.0 GHz at slow**. Not run at tt and fast (the
slow corner, at 125 C, has the most leakage on the TSPC cells' dynamic nodes); below 5.0 GHz
not searched. On record besides: div_tb's margin part, the oscillator chain right at 6.0 GHz
at every corner at 0.45 V a side (section "The phase sampler on the chains").

### Cost

User + sys CPU of each invocation (`/usr/bin/time`), one ngspice process at a time on a
machine shared with other simulations: a front-end screen run about 35 s, a whole-chain run
3.4 min (oscillator chain) to 4.5 min (reference chain).

| invocation | what it ran | core-minutes |
|---|---|---|
| `--corners slow --chains osc --only high --top-ghz 8.4` | 6 screen, 2 whole-chain runs | 11.1 |
| `--corners slow --chains osc_low --only high` | 9 screen, 2 whole-chain runs | 13.9 |
| `--corners slow --chains ref --only high` (stopped after its 8.25 and 8.30 GHz whole-chain runs, whose results the next took from the record) | 9 screen, 2 whole-chain runs | about 18 |
| `--corners slow --chains ref --only high --lo-pass-ghz 8.0 --top-ghz 8.3` | 2 screen, 3 whole-chain runs | 17.5 |
| `--corners tt --chains osc --only high` (stopped during its bisection above 10.80 GHz) | 9 screen, 3 whole-chain runs | about 17 |
| `--corners fast --chains osc --only high` | 9 screen, 2 whole-chain runs | 12.4 |
| `--corners slow --chains osc_low,ref --only low` | 2 whole-chain runs at 5.0 GHz | 8.6 |

Before these, one invocation with a 110-cycle screen (the range part's) was stopped after its
first two whole-chain runs at slow; they showed the screen too short (design-failure note
"Divider bench: the front end's range check passed where the whole chain fails").
The whole search, every corner and chain with the low end (`make div-margin`), would take
some 2 to 3 core-hours at these rates: longer than a CI bench should be, hence the make target.

## On the present design (2026-12-19, commit bbfd212)

The chains hold no bank and no coil: only the margin's target moves with the drawn bank and
the coil's re-centring, through the highest code's frequency. The bench's `F_FREE_MAX` now
holds code 0's free-running frequency from the bank bench of the CI run of 2eda9bd
(schematic, cap_bank extracted, the coil at 1.7125 nH): 7.4318 / 7.1838 / 7.6645 GHz, so the
targets are 8.1750 / 7.9022 / 8.4310 GHz, and the margin points 8.3 / 8.0 / 8.6 GHz still lie
above them. The parts that the datasheet's table needs were run again:
`python3 benches/blocks/div_tb.py --corners CORNER --only chain,margin --workdir DIR`
(schematic: the decks take the four chain leaves from analog/ and the two chain levels,
nothing extracted; a run folder a corner), 8.5 / 8.5 / 8.7 core-minutes at tt / slow /
fast, three at once on the shared machine.

| figure | tt | slow | fast |
|---|---|---|---|
| target (1.1 x code 0) | 8.1750 GHz | 7.9022 GHz | 8.4310 GHz |
| margin point: fb / clk_ctl / ref / ref_tick (input cycles a period), margin_chain_ok | 8.3 GHz: 32 / 64 / 32 / 256, 1 | 8.0 GHz: 32 / 64 / 32 / 256, 1 | 8.6 GHz: 32 / 64 / 32 / 256, 1 |
| osc / ref chain current at the margin point | 2.865 / 2.841 mA | 2.328 / 2.301 mA | 3.356 / 3.332 mA |
| 6.0 GHz: fb / clk_ctl, ok; osc chain current | 32 / 64, 1; 2.688 mA | 32 / 64, 1; 2.277 mA | 32 / 64, 1; 3.090 mA |
| 7.0 GHz: both chains' counts, chain_ok | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 |
| 7.0 GHz: osc / ref chain current | 2.777 / 2.754 mA | 2.328 / 2.303 mA | 3.198 / 3.176 mA |
| 7.0 GHz: input to fb / ref delay; mismatch | 540.7 / 540.9 ps; -0.22 ps | 732.3 / 733.0 ps; -0.70 ps | 410.7 / 410.8 ps; -0.07 ps |

Every figure is that of the sections below to the digits printed (the targets moved by 0.7 to
0.8 %). The buffer, divider and range parts (`--only buf,div,range`) were not run again.

## What the margin asks and what was changed

The chain must divide correctly at 1.1 times the highest code's (code 0) free-running
frequency at each corner. Those frequencies are the bank bench's preview on the schematic
(docs/results/bank.md): 7.486 / 7.231 / 7.727 GHz (tt / slow / fast), so the targets are
8.2346 / 7.9541 / 8.4997 GHz; the bench runs a little above them, at 8.3 / 8.0 / 8.6 GHz
(`F_MARGIN`; it refuses a margin point below the target). The low check point is 6.0 GHz at
every corner, below the lowest code's frequency (6.545 / 6.253 / 6.813 GHz in that preview,
6.111 GHz at slow in an earlier one).

The earlier chains stopped between 7.5 and 8.0 GHz at the slow corner
(docs/failures/div-chain-slow-corner-margin.md). Changed:
- `cml_div2`: clock devices 8u (from 6u), data and hold pairs 5u (from 4u), same loads: a
  larger swing into cml2cmos (0.79 V pp differential at 8.0 GHz, slow, against 0.59 V).
- `tspc_div2`: stage-3 PMOS 4u (from 2u), stage-2 stack 3u, stage-3 stack 2.5u (from 2u), and
  one output inverter instead of two: out = not q, outb = q (nothing in the chains loads
  outb). The twelve cells of the two chains lose 24 devices: osc_chain 96 to 86 MOS,
  ref_chain 122 to 108, the whole analog deck (iresclk_analog) 553 to 529 (counted from the
  netlists), about 4 % fewer device evaluations a time step for the closed loop.
- `cml2cmos`: unchanged circuit (its header now gives its load).
- `osc_chain`, `ref_chain`: unchanged (no instance was redundant: ref_tick needs its three
  cells after ref, clk_ctl its one after fb, and the converter's dummy side keeps the two
  divider outputs' loads equal).
Subcircuit names and ports are unchanged. The headers give each size's reason.

## The phase sampler on the chains (2026-12-20)

cml_div2 now carries two taps (a 2u NMOS pair on two bias units from `ibias`, 4 kohm rppd loads and
25 fF on each output, one on each latch) that the phase sampler reads
(docs/results/phase_sampler.md). **Schematic**; bench `benches/blocks/div_tb.py` outside
signoff, its own corner headers; circuits and bench as of commit f922e5a (the netlists and
bench code each run read differ from that commit's only in comments: the phase runs at tt and
slow and the slow margin run were made before it, the others after it).

The phase part, `python3 benches/blocks/div_tb.py --corners CORNER --only phase`, a run
folder a corner: both whole chains at 7.0 GHz with the phase
sampler between them, the reference chain's taps carrying the sampler's dummy; the tank
stand-in's phase held, walked up 4.33 states (32.8 MHz fast), held, walked down 1.67 states
and held (three holds 0.33 state apart). One code a clk_ctl period from the sampler's kit
flops.

| figure | tt | slow | fast |
|---|---|---|---|
| codes read | 20 | 20 | 20 |
| up walk: steps +1 / -1 / 2, states visited | 4 / 0 / 0, 4 | 4 / 0 / 0, 4 | 4 / 0 / 0, 4 |
| down walk: steps -1 / +1 / 2 | 2 / 0 / 0 | 1 / 0 / 0 | 1 / 0 / 0 |
| holds a / b / c: span (states) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| phase_steps_two, phase_code_ok | 0, 1 | 0, 1 | 0, 1 |
| fb / clk_ctl / ref / ref_tick (input cycles a period), phase_chain_ok | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 |
| osc / ref chain current, sampler current | 2.946 / 2.919 mA, 0.0736 mA | 2.472 / 2.446 mA, 0.0693 mA | 3.386 / 3.357 mA, 0.0825 mA |
| highest tap voltage, osc / ref chain | 1.261 / 1.261 V | 1.145 / 1.144 V | 1.387 / 1.388 V |
| core-minutes | 13.1 | 12.1 | 13.2 |

A simulation that fails or ends short, or a flop output read between the rails, prints
nothing of the part and exits non-zero; the bench also exits non-zero on a jump of 2, a failed
walk or hold (`phase_code_ok` 0) or a wrong count (`phase_chain_ok` 0). It takes 12 to 13
core-minutes a corner, more than the few aimed at: the 191 ns schedule (120 input cycles of
start-up, three holds of three codes, two walks at 0.6 states a code, two codes more) is what
it takes to cross four boundaries in one direction and one in the other and to hold at three
phases at that rate (no shorter schedule was tried); at most 25 time steps a 7 GHz cycle (50 in the other chain parts) gave the same codes
and currents at tt for 22 % less time.

The margin with the taps, `python3 benches/blocks/div_tb.py --corners CORNER --only margin`,
a run folder a corner, against the section above:

| corner | point run | fb / clk_ctl / ref / ref_tick, margin_chain_ok | osc / ref chain current at the point (before the taps) | 6.0 GHz: fb / clk_ctl, ok; osc chain current | core-minutes |
|---|---|---|---|---|---|
| tt | 8.3 GHz | 32 / 64 / 32 / 256, 1 | 3.014 / 2.990 mA (2.865 / 2.841) | 32 / 64, 1; 2.861 mA | 7.6 |
| slow | 8.0 GHz | 32 / 64 / 32 / 256, 1 | 2.444 / 2.413 mA (2.328 / 2.301) | 32 / 64, 1; 2.434 mA | 7.9 |
| fast | 8.6 GHz | 32 / 64 / 32 / 256, 1 | 3.526 / 3.501 mA (3.356 / 3.332) | 32 / 64, 1; 3.278 mA | 9.6 |

The tapped dividers divide at every corner's margin point and at 6.0 GHz. The taps add 0.116
(slow), 0.149 (tt) and 0.170 mA (fast) a chain at the margin point; at slow their tails sit
near the triode edge (the latch's common mode is lower there).

The chain part at tt with the taps (open, as the chain deck leaves them), `python3
benches/blocks/div_tb.py --corners tt --only chain` (5.6
core-minutes): fb / clk_ctl / ref / ref_tick 32 / 64 / 32 / 256,
chain_ok 1; osc / ref chain current 2.942 / 2.919 mA (2.777 / 2.754 mA before the taps: 0.165
mA a chain); input to fb / ref delay 545.3 / 546.0 ps (540.7 / 540.9 before; cml_div2 36.5 ps
against 33.9, cml2cmos 151.8 against 150.0 ps in the oscillator chain), mismatch -0.72 ps
(-0.22 before); fb / ref duty cycle 0.510 / 0.510. Slow and fast were not run in this part.

## The margin: both whole chains at the margin point, the oscillator chain at 6.0 GHz

`python3 benches/blocks/div_tb.py --corners CORNER --only margin`. Both chains side by side,
each on its own supply: osc_chain from the tank stand-in (sinusoid at the vdd common mode,
0.45 V peak a side, through 25 ohm each side), ref_chain from the incoming clock's stand-in
(trapezoid around 0.8 V, 250 mV peak a side, 25 ps 20-80 % edges, 50 ohm each side) at the
same frequency; fb, ref, clk_ctl and ref_tick each loaded by a kit sg13g2_dfrbp_1 clock pin;
bias from a diode-connected unit NMOS fed 50 uA. 120 input cycles of start-up, then 640
counted: every whole output period in the window must hold the same number of input cycles,
and that number must be 32 (fb, ref), 64 (clk_ctl) or 256 (ref_tick). At 6.0 GHz only the
oscillator chain runs (the reference chain sees the incoming clock, which does not move with
the bank code). Supply current: each chain's own supply source, averaged over the counted
window.

| corner | target (1.1 x code 0) | point run | fb / clk_ctl / ref / ref_tick (input cycles a period) | whole periods counted (fb / clk_ctl / ref / ref_tick) | margin_chain_ok | osc / ref chain current at the point | 6.0 GHz: fb / clk_ctl, ok | osc chain current at 6.0 GHz | core-minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8.2346 GHz | 8.3 GHz | 32 / 64 / 32 / 256 | 19 / 9 / 19 / 2 | 1 | 2.865 / 2.841 mA | 32 / 64, 1 | 2.688 mA | 14.6 |
| slow | 7.9541 GHz | 8.0 GHz | 32 / 64 / 32 / 256 | 19 / 9 / 19 / 2 | 1 | 2.328 / 2.301 mA | 32 / 64, 1 | 2.277 mA | 13.2 |
| fast | 8.4997 GHz | 8.6 GHz | 32 / 64 / 32 / 256 | 19 / 9 / 19 / 2 | 1 | 3.356 / 3.332 mA | 32 / 64, 1 | 3.090 mA | 13.4 |

(Whole periods: the bench prints the rising edges in the window, 20 / 10 / 20 / 3; the counts
are over the periods between them.) Core-minutes are user + sys of the whole invocation
(`/usr/bin/time`): 869.3 + 4.2 s (tt), 786.0 + 3.5 s (slow), 801.8 + 3.6 s (fast), the margin
deck with both chains and the 6.0 GHz deck with one together.

## The front end: range, swing, currents, self-oscillation

`python3 benches/blocks/div_tb.py --corners CORNER --only buf,div,range`. cml_buf, cml_div2,
cml2cmos and two tspc_div2, each block on its own supply, from the tank stand-in; the range
list is 4, 5, 6, 6.5, 7, 7.5, 8, 8.5, 9, 9.5, 10 GHz (110 input cycles, the last 36 checked:
ratio 2 at the divider and at both TSPC cells).

| figure | tt | slow | fast |
|---|---|---|---|
| divides (contiguous span of the list around 7 GHz) | 4 to 10 GHz (all) | 4 to 8.5 GHz (9, 9.5, 10: no) | 4 to 10 GHz (all) |
| cml_div2 output, V pp differential, 6.5 / 7.0 / 7.5 GHz | 1.089 / 1.045 / 1.004 | 0.919 / 0.878 / 0.834 | 1.196 / 1.149 / 1.105 |
| cml_div2 free-running with no input: swing, frequency | 0.702 V, 4.434 GHz | 0.576 V, 4.062 GHz | 0.748 V, 4.749 GHz |
| cml2cmos duty cycle at 7.0 GHz in | 0.5007 | 0.5003 | 0.4984 |
| currents at 7.0 GHz: cml_buf / cml_div2 / cml2cmos / first tspc_div2, mA | 0.393 / 1.522 / 0.528 / 0.173 | 0.372 / 1.234 / 0.416 / 0.153 | 0.416 / 1.791 / 0.633 / 0.186 |
| cml_buf input capacitance a side, 7 GHz (loaded by cml_div2) | 6.661 fF | 6.570 fF | 6.783 fF |
| core-minutes | 3.23 | 3.22 | 3.21 |

The divider runs free at 4.06 to 4.75 GHz with no input (8.1 to 9.5 GHz input-equivalent);
with an input it divides by 2 over the whole span in the table, and the whole chain's counts
at 6.0 GHz and at the margin point are right at every corner (above): no wrong count from
self-oscillation was seen at any point run.

The cml_buf input capacitance falls by 0.08 fF a side at tt against the earlier divider
(6.738 fF, a scratch AC run of the same deck with the earlier cells): the tank sees a little
less of the divider through the buffer. The bank, quadrature and lock figures on record were
made with the earlier cells.

## The chains at 7.0 GHz

`python3 benches/blocks/div_tb.py --corners CORNER --only chain`: the margin deck's set-up
at 7.0 GHz (both chains, 120 start-up and 640 counted input cycles), with duty cycles and
stage delays (each stage timed on the edge that clocks the next; the sum checked against the
direct input-to-fb delay modulo one input period: within 2.5 ps at every corner).

| figure | tt | slow | fast |
|---|---|---|---|
| fb / clk_ctl / ref / ref_tick (input cycles a period), chain_ok | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 | 32 / 64 / 32 / 256, 1 |
| osc / ref chain current | 2.777 / 2.754 mA | 2.328 / 2.303 mA | 3.198 / 3.176 mA |
| osc / ref chain power (current x vdd) | 3.332 / 3.305 mW | 2.654 / 2.626 mW | 4.030 / 4.001 mW |
| fb / ref duty cycle | 0.510 / 0.510 | 0.514 / 0.514 | 0.507 / 0.507 |
| cml2cmos duty cycle, osc / ref | 0.502 / 0.504 | 0.504 / 0.504 | 0.499 / 0.501 |
| input to fb / ref delay | 540.7 / 540.9 ps | 732.3 / 733.0 ps | 410.7 / 410.8 ps |
| of which cml_buf / cml_div2 / cml2cmos (osc) | 17.8 / 33.9 / 150.0 ps | 19.9 / 36.1 / 202.0 ps | 16.4 / 33.0 / 110.3 ps |
| of which the four tspc_div2 (osc) | 78.9 / 85.6 / 85.6 / 88.9 ps | 112.6 / 118.6 / 119.3 / 123.8 ps | 58.5 / 63.3 / 63.3 / 65.8 ps |
| delay mismatch osc - ref | -0.22 ps | -0.70 ps | -0.07 ps |
| core-minutes | 10.47 | 10.74 | 10.32 |

The two chains together draw 5.53 mA (6.64 mW) at tt and 7.0 GHz. Each tspc_div2 now takes
79 to 89 ps from clock rise to out rise at tt (the earlier cell's header gave about 170 ps in
the chain), so the chains' delay is shorter than before; the two chains stay matched.

## Power

Against the earlier cells, the front end at tt and 8.3 GHz (scratch runs of div_tb's
front_end, 2026-12-19) drew 1.194 / 0.551 / 0.192 mA in cml_div2 /
cml2cmos / the first tspc_div2, now 1.495 / 0.586 / 0.201 mA: about 0.35 mA more a chain,
0.8 mW for the two chains at tt, almost all of it the divider's wider clock devices. The
chains' own currents at 7.0 GHz are in the section above.

## Not done
- The section "Frequency margin by bisection" has, at 2026-12-21: every chain at slow;
  the oscillator chain at fast; the oscillator chain at tt bracketed between 10.80 and 13.40
  GHz only; the low end at slow. The reference chain at tt and fast, the lowest swing at tt
  and fast and the low end at tt and fast not run. `make div-margin` in the same folder goes on from the recorded runs.

- The lock, bank, quadrature, monitor and model benches were not re-run on these cells here;
  their figures on record are of the earlier chain. The closed loop's operating point with
  these cells was not tried (the chain deck here needs `rshunt=1e9`, which the lock deck
  already sets).
- The margin targets come from the bank bench of the CI run of 2eda9bd (section "On the present
  design"); if the highest code's frequency moves, `F_FREE_MAX` and `F_MARGIN` in the bench
  move with it.
