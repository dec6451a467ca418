# bbpfd and sa_cmp: the detector cost more to simulate than the rest of the loop's logic

**What failed.** The closed-loop deck of iresclk (every block as transistors) pays one
compact-model evaluation (about 15 us) per device per Newton iteration, and the lock bench must
fit a CI budget. The first bbpfd was its most expensive leaf: 207 MOS after flattening (three
kit sg13g2_dfrbp_1 of 34 MOS, eight kit dlygate cells of 8, nand2, or2, buf_2 and the 27-MOS
sa_cmp) and 2 rppd; sa_cmp appears twice more in the top level, so the detector and the two
comparators held 261 MOS.

**Cause.** Instance count, not function. Kit cells carry what a standard-cell library needs
(static master-slave flops with their own clock inverters and reset gating, delay cells of four
stages, two of them long-channel); a D = 1 PFD flop, a retiming flop whose data is already held by a
latch, and a fixed 2 ns delay need none of it. In sa_cmp the buffered NOR SR latch and its
output inverters (16 MOS) did what a 10-MOS ratioed latch does.

**Fix.**
- bbpfd (47 MOS, 3 rppd, 3 cap_cmim, plus sa_cmp): two hand-made resettable edge flops with
  D = 1 (8 MOS each, with the up/dn inverters); the reset is NAND(up, dn) with a kit rppd and
  cap_cmim in its pull-down (slow assert, fast release) and one inverter; ck = NAND(yu, yd);
  the arbiter is sa_cmp with up/dn straight on its inputs (no RC ramps); the 2 ns delay of
  clk_rt is two rppd + cap_cmim stages with an inverter each; the retiming flop is a 9-MOS TSPC
  with two output inverters. Both two-input NANDs that see up/dn (or yu/yd) have their NMOS
  split into two half stacks in opposite order: with one stack the switch point moved to about
  -3 ps (scratch run at tt), because a series position changes the load on its input.
- sa_cmp (21 MOS): the StrongARM (11) and the two buffer inverters stay; the NOR latch and
  output inverters become two set NMOS and a cross-coupled inverter pair that are the outputs.
  Two cheaper versions were tried and dropped: without the dp/dn precharge (19 MOS) the
  comparator had 0.53 mV (0.45 V) and 1.58 mV (1.0 V) of hysteresis at tt; with PMOS set
  devices gated by xp/xn and no buffer inverters (17 MOS) -0.79 mV and -4.7 mV (scratch runs
  of the offset bisection of benches/blocks/pfd_tb.py).

**What it saves.** 68 MOS in bbpfd with its arbiter (207 before), 21 in sa_cmp (27): the
detector and the two comparators hold 110 MOS and 3 rppd instead of 261 MOS and 2 rppd.
ngspice's own figures for one part-freq deck of benches/blocks/pfd_tb.py at tt (fb fast, 64
comparisons, about 316 ns; the bench's kit inverters and two kit flops, 76 MOS, are in both runs),
first / new netlist: 33370 / 33370 time points, 106738 / 94413 transient iterations,
375.2 / 156.2 s of analysis of which 329.2 / 140.0 s are device evaluation (matrix load), that
is 3.1 / 1.5 ms per iteration, about 11 / 10 us per MOS or rppd instance and iteration.

**What it cost.** Nothing in function at tt, slow and fast (benches/blocks/pfd_tb.py, parts
cmp, pfd and freq, both netlists): the comparator keeps 0 mV offset and hysteresis at 0.45,
0.6, 0.8 and 1.0 V common mode; its resolution changes by -8 to -12 % at 0.45 V and +5 to +6 % at
1.0 V, and its kick-back rises by about 15 % (longer input pair); its offset with the kit's mismatch
models over seeds 1-3 (part mm, tt, 0.6 V) is 4.59 mV rms against 5.41 mV. The detector's switch point moves from
-0.13 / -0.23 / -0.05 ps to 0.00 ps, its time before reset is 469 / 636 / 348 ps against
503 / 726 / 356 ps, and the frequency test at slow gives 64 of 64 right signs each way where
the first netlist gave 60 (the reset now releases about 0.9 ns after the later edge at slow,
not 1.8 ns). The detector draws 38 % less (88 against 143 uW at tt). The retimed edge is a
TSPC flop whose tq dips (0.38 V at tt in a scratch run) when it holds a 1; the static output
inverters keep early/late within 12 mV of their rails (tt, slow).

**Runs that showed it.** `python3 benches/blocks/pfd_tb.py --corner tt|slow|fast` on both
netlists (the first one, as committed, through $SIGNOFF_NETLIST) and
`python3 benches/blocks/pfd_tb.py --corner tt --part cost` on both.
