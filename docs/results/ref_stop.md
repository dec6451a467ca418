# The reference chain when the incoming clock stops: results

Every figure here is of the **schematic** (the reference chain holds no bank). The logic flags
a loss of reference only once ref_tick stops changing level (rtl/lor_det.sv: 4 clk_ctl cycles
with no level change, lor sticky); these runs hold the chain that makes ref_tick to that.

## The bench (row ref_stop_ticks)

`signoff sim signoff/iresclk.toml refstop --corner CORNER -j 2` (benches/ref_stop.py, a run for
each corner and each way of stopping, `stop` 0 and 1). ref_chain as iresclk_analog wires it: on
vddd, ib from bias_cgm's ib_cml; ref loads bbpfd's ref input and the phase sampler (osc_ph:
its inverter on ref with the two samplers it clocks; its dummy samplers on the chain's divider
taps); ref_tick drives one kit inverter. The oscillator chain's nets that those loads take
(fb, clk_ctl, the oscillator divider's taps) sit on the rails: no oscillator runs. The
incoming clock: 7.0 GHz, 250 mV peak a side around 0.8 V, 25 ps 20-80 % edges, 50 ohm a side,
from time 0; it stops at 45 ns, at the end of its cycle, either to the common mode (both sides
to 0.8 V, `stop` 0) or holding its last levels (1.05 V and 0.55 V, `stop` 1); the run goes on
80 ns past the stop, at 50 steps an input cycle. The row: ref_tick's level changes from 20 ns
after the stop to the end, at most 0.

## Before and after ref_det

| figure | tt, to the common mode / held | slow | fast |
|---|---|---|---|
| ref_tick level changes, 20 to 80 ns after the stop (the row), commit 9307b6a | 4 / 4 | 4 / 4 | 4 / 4 |
| ref's rising edges in those 60 ns, 9307b6a | 15 / 15 | 14 / 14 | 16 / 16 |
| cml_div2's swing over the last 10 ns, V pp differential, 9307b6a | 0.696 / 0.696 | 0.566 / 0.566 | 0.785 / 0.785 |
| ref_tick level changes, 20 to 80 ns after the stop, with ref_det | 0 / 0 | 0 / 0 | 0 / 0 |
| ref_tick level changes, 0 to 20 ns after the stop, with ref_det | 0 / 0 | 0 / 0 | 0 / 0 |
| ref's rising edges 20 to 80 ns after the stop, with ref_det | 0 / 0 | 0 / 0 | 0 / 0 |
| ref_det's ok falls after the stop (gate_ns), with ref_det | 1.517 / 1.889 ns | 1.474 / 1.842 ns | 1.396 / 1.710 ns |
| cml_div2's swing over the last 10 ns, with ref_det | 0.696 / 0.696 | 0.566 / 0.566 | 0.785 / 0.785 |

"With ref_det": the bench refstop in the CI run of c7a30d2 (2026-12-22, `.ci/run` in a fresh
clone; the row ref_stop_ticks met at every corner, both ways; every other figure from the
same runs' logs). At 9307b6a the chain ran on after the stop at cml_div2's free-running rate
(4.06 to 4.75 GHz with no input, docs/results/div.md): ref at 233 to 267 MHz, the same limit
cycle whichever way the clock stopped. With ref_det the divider still runs free behind the
closed gate (its swing is unchanged), but the TSPC counter's clock is held at the rail from
ok's fall on, and ref and ref_tick hold. Before the gate closes the free-running divider can
pass a few counts (up to 6 at the first tspc_div2's clock in scratch runs of the chain with an
ideal bias, 2026-12-22); a level change of ref_tick that they complete comes within those 1.4
to 1.9 ns, which the logic bench's plant models (section Loss of
reference on the logic).

In the CI run of c7a30d2 the six runs cost 24.9 core-minutes, up to 4.2 a run (its `# cost`
lines; docs/results/ci-cost.md); the `signoff sim` runs beside other simulations took 5.1 to
6.1 a run.

## ref_det alone (benches/blocks/ref_det_tb.py)

`python3 benches/blocks/ref_det_tb.py --samples 8 --corners slow` and `--corners tt,fast`
(2026-12-22, on the working tree that became commit 666346f, whose ref_det is unchanged since;
schematic; ibias from a diode-connected
unit fed 50 uA; ok loaded by 15 fF). The threshold: the specification's trapezoid from 50 ohm
with its amplitude ramped from 0 to 0.3 V peak a side over 30 ns, the amplitude at which ok
rises.

| figure | tt | slow | fast |
|---|---|---|---|
| vb, V | 0.282 | 0.247 | 0.288 |
| vs - vr at rest (the absent decision's margin), V | 0.173 | 0.164 | 0.173 |
| current at rest, mA | 0.117 | 0.111 | 0.126 |
| input capacitance a side at 7 GHz, fF | 12.60 | 12.47 | 13.05 |
| ok rises at, V peak a side (of 0.25 V) | 0.101 (41 %) | 0.125 (50 %) | 0.087 (35 %) |
| the same over 8 mismatch samples (the kit's _mismatch sections, seeds 1 to 8) | not run | 0.117 to 0.132 | not run |

Not run: mismatch at tt and fast, and the whole refstop bench under mismatch; a clock whose
amplitude fades slowly through the threshold, or one that stops for less than the detector's
time (ok then may not fall, and the chain counts the clock as it comes).

## Loss of reference on the logic (benches/logic/bench.py)

The model's plant (model/plant.py) now does what the chain does after a stop: it counts on at
twice cml_div2's free-running frequency at tt (8.87 GHz of input cycles, REF_CHAIN_FREE_HZ)
for 2.0 ns (REF_CHAIN_GATE_S, the tt runs' 1.52 and 1.89 ns rounded up), then holds. The case
loss_of_reference stops the clock at a seeded cycle while locked and during band search, then,
locked with the codes held, at 32 stops spread over one ref_tick period (an eighth of a
clk_ctl period apart) and at two stops aimed at ref_tick's level changes (0.01 ns after one,
and just inside the reach of the chain's count on, 2.52 ns ahead of one, so that the change
comes at the end of that count). lor_flag and lor_gate are the worst over all of them; the
results are on the results page of the logic, section Rows.
