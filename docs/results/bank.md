# Bank, wires and the bank bench: results

Every figure here comes from the **schematic** (the leaf blocks' transistor netlists of
`analog/` on the IHP SG13G2 models; nothing is extracted yet) and names the run that made it.
The bank bench's figures are of 2026-12-19 on the design of main at de695af (the osc part's
AC-coupled gated injection pair, tail DAC and 2.33 um bank unit; the div part's dividers; the
amplitude reset code 28), with this branch's benches/bank.py.

## Bank bench (`bank`): rows bank_low_spare, bank_high_spare, bank_step

`signoff sim signoff/iresclk.toml bank --corner CORNER`,
2026-12-19, schematic. Each run folder (spec/bank/CORNER) holds bank_summary.json (every figure
below, each code's frequency and amplitude, each decision and lock run) and the session's deck
and log. The method is in the module text of benches/bank.py.

| corner | amplitude code (threshold) | codes below 6.85 GHz | codes above 7.15 GHz | code 0 / 31 | largest in-band gap | half lock range at the in-band codes | step_over_half_lock | core-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 29 (29) | 12 | 10 | 7.475 / 6.540 GHz | 31.98 MHz (codes 11, 10) | 94.2 / 93.3 / 92.4 MHz (10 / 14 / 19) | 0.346 | 6.31 (42 runs, 80 ns) |
| slow | 55 (55) | 21 | 2 | 7.222 / 6.262 GHz | 36.54 MHz (codes 3, 2) | 80.9 / 79.2 / 78.1 MHz (2 / 6 / 10) | 0.468 | 8.09 (46 runs, 104 ns) |
| fast | 14 (15) | 2 | 18 | 7.716 / 6.806 GHz | 28.40 MHz (codes 18, 17) | 114.6 / 112.7 / 110.9 MHz (18 / 23 / 29) | 0.256 | 5.65 (42 runs, 77 ns) |

All three rows are met at all three corners. The thinnest margins: 2 codes below the band at
fast and 2 above it at slow; the largest step is 0.468 of half the lock range, at slow. Every
code's frequency falls monotonically with the code at each corner, by 24.5 to 37.5 MHz a code
(the steps shrink toward the high codes, where the bank's capacitance is larger); the largest
in-band gap lies at the band's high-frequency end at each corner.

The tuning plots docs/plots/tuning_tt.png, tuning_slow.png and tuning_fast.png (the 32 codes'
free-running frequency, the band 6.85 to 7.15 GHz shaded, the lock range at the three codes)
are drawn from these run folders by `python3 benches/bank.py plot RUN_FOLDER`.

### The amplitude decision, without a source at the detector
The bench used to hold the I peak detector's output pk at vref_pk through an ideal source
behind 1 ohm and read pk_high from that source's current. Now no source touches pk: the deck
keeps the amplitude comparator sa_cmp on pk and vref_pk as in the top level (its clock clk_ctl
held low by a kit tie cell, since the TSPC stages that make it are left out: the comparator
precharges and its input pair is a gate load on pk), pk starts at vref_pk (.ic) and runs free,
and pk_high is the side of vref_pk on which pk's cycle means settle (`settled_side`): a run of
3 ns decides when pk lies on one side and moves away from vref_pk; else 6 ns, where a
relaxation fit may decide with 3 mV to spare; else 12 ns, where the fit may decide with 1 mV to
spare or when at most a quarter of pk's distance from vref_pk is left to go. A code still
undecided fails the bench. Both tanks start from a 200 fC kick each (Q a quarter period after
I), so the tank's amplitude is up within about a nanosecond.

**Same code as the probe at tt.** On main's design before the logic's reset-code change
(92c58b4, reset code 40), the old probe method (main's benches/bank.py at 92c58b4, its
amplitude search alone; 4 runs, 46 core-seconds) asked codes 40,
36, 29 and 28 (probe currents +86.9, +53.8, +3.66, -2.47 uA): threshold 29, the walk from 40
ends at 28. The new method on the same design (`signoff sim ... bank --corner tt`) asked
40, 36 and 29 (pk moving away above vref_pk, +56.7, +36.2 and
+0.68 mV after 3 ns) and 28 (after 6 ns 4.1 mV below and moving down): threshold 29, code 28,
the same. With the reset code now 28 the walk from 28 ends at 29 at tt (the loop's last
reversal falls on the other code: amp_loop.walk, as the RTL).

**The decisions against long free runs**, once, at tt:
`python3 benches/bank.py check DIR/spec/bank/tt/bank_summary.json amplitude` (DIR the
folder of the tt run of the table above; bank_checks.json in its own run folder; 2 runs of
40 ns, 323 core-seconds). At the two codes around the trip the free detector, read over
[18, 40] ns (about one beat of the oscillator with the clock's feed-through), stays on the side
the bench decided: code 28 from -4.05 to -2.58 mV (mean -3.29 mV; the bench: low after 6 ns),
code 29 from +5.42 to +6.82 mV (mean +6.17 mV; the bench: high after 3 ns). The pk ripple of
about +-0.7 mV is the beat of the free-running oscillator (6.953 GHz at code 16) with the
7.0 GHz clock's feed-through, which also moves the tank amplitude by about +-0.25 % (an
exploratory 40 ns run of the same kind at codes 28 and 29 on main at 92c58b4).

**The amplitude loop at slow now trips.** On the earlier design it held code 63 (never
tripped). Now the trip at slow is code 55: code 55 settles above vref_pk (+1.56 mV after 6 ns
and rising), code 54 about 1 mV below (fitted -0.91 mV after 12 ns, 0.17 mV still to go), so
the walk up from the reset code 28 reverses there and holds 55 (the sequencer's amplitude
state ends by its reversals, not its cycle limit). The I tank then swings 0.997 V peak
differential (tt: 0.969 V at code 29). The margin at code 54 is small: the 7.0 GHz clock's
feed-through beats with the oscillator and moves pk by some +-0.7 mV (tt, the amplitude check
above), so the
real comparator may see 54 high at times; the loop would then hold 54 or 55.

### Cost
CPU time of the whole `signoff sim` (`/usr/bin/time`, user+sys): tt 378 s, slow 485 s, fast
339 s (6.31 / 8.09 / 5.65 core-minutes, 20.0 for the three corners; the bench's own `# cost:`
lines 376.2 / 483.0 / 337.1 core-seconds), the machine shared with the other parts'
simulations. The spread comes from the decision runs: tt 4 runs (15 ns), slow 9
(39 ns: codes 54 and 55 lie within 2 mV of the trip and took the 6 and 12 ns runs), fast 4
(12 ns). **The budget of 5 core-minutes a corner is not met.**
A run is 42 to 46 short transients, each from its own reset and operating point (about
1.5 s of parsing and operating point a run, which no shorter window removes): the 32
free-running runs of 1.2 ns (about 6.8 s each, 220 s in all), 6 lock-range runs of 4.5 ns
(about 17.5 s each, 105 s) and 4 to 9 decision runs of 3 to 12 ns (about 50 to 150 s). What was
cut, against the first bench (7 core-minutes a corner on the earlier design): the
free-running runs from 2.0 to 1.2 ns (the quadrature kick lets the frequency settle within
about six cycles), the lock-range runs from 5.5 to 4.5 ns, the kit's standard cells parsed at
every reset (three cells copied instead of the library: 0.3 s a run) and the decision search's
starting guess (secant steps). What was added: the amplitude comparator in the deck (21 MOS,
about a tenth of every time step) and the free detector's longer decision runs (a probe
decided in 2.2 ns). Below 5 core-minutes the bench would need fewer runs than the
specification's rows ask (32 codes, three lock ranges of two runs each) or fewer time steps a
cycle than the project's 50.

### Checks of the shortcuts
**Bench settings against the first bench's longer runs**, once, at tt:
`python3 benches/bank.py check DIR/spec/bank/tt/bank_summary.json long window` (DIR the
folder of the new method's tt run on main at 92c58b4, above; bank_checks.json in its own run
folder; 40 runs, 113 ns, 539 core-seconds), on main at 92c58b4 with the bench of this branch
(amplitude code 28, both from the same summary). The "long" settings are the first bench's: a
40 fC kick into I alone, free-running window [1.3, 2.0] ns, lock runs of 5.5 ns fitted from
2.3 ns. Stated tolerance: the same counts, the step within 0.02, every code within 0.15 %
(about 10 MHz).

| figure | bench settings | long settings |
|---|---|---|
| codes below / above the band | 12 / 10 | 12 / 10 |
| largest in-band gap | 32.03 MHz (codes 10, 9) | 32.08 MHz (codes 10, 9) |
| half lock range, smallest (codes 10 / 14 / 19) | 94.64 MHz (96.42 / 95.54 / 94.64) | 93.00 MHz (95.46 / 94.26 / 93.00) |
| step_over_half_lock | 0.3384 | 0.3450 |
| code frequencies, bench less long | -2.1 to -7.6 MHz (-0.03 to -0.10 %) | |

Within the stated tolerance. The long settings read every code 2 to 8 MHz higher because a
kick into I alone leaves the frequency still settling from above at 1.3 ns (an exploratory
8 ns run at tt, code 8, on main at 92c58b4: 7.2071 GHz over [1.3, 2.0] ns against
7.2050 GHz over [4, 8] ns); against an 8 ns
run read over [4, 8] ns (the same check, `window`, with the bench's kick) the bench's window
lies -0.027 % (code 8, 7.2030 against 7.2050 GHz) and +0.021 % (code 24, 6.7244 against
6.7230 GHz) off, closer than the long settings.

Earlier checks, of the first bench on the earlier design (main before the osc part's merge;
not run again): the lean deck against benches/lock.py's deck +0.004 % and +0.026 % (codes 8,
24); the residual pull of the gated pair then +0.58 MHz; 50 against 100 time steps a cycle
-0.062 % (every code about 4 MHz low); the lock range by the phase method 17 % below a search
of the lock edges at tt (the step figure is conservative by about a fifth). The check commands
are in benches/bank.py (`check SUMMARY lockdeck feedthrough timestep edges`).

## cap_bank: the two sides

`python3 benches/blocks/bank_sweep.py` at each corner (IRESCLK_CORNER=tt, slow, fast;
2026-12-19, a run folder a corner; about 25 core-seconds each), on the 2.33 um
unit with the 3-finger switch. The bank alone, each code's two tank ports at vdd, its code
lines held by kit tie cells; the two-port admittance at 7.0 GHz gives each side's capacitance
to ground (Cp = Im(Y11 + Y12)/w, Cn = Im(Y22 + Y21)/w) and the differential one (balanced
drive, Im(Y11 + Y22 - Y12 - Y21)/(4 w)). The passive tank (coil, bank, a clk_wire each side,
90 fF of estimated oscillator load a side) is an estimate, not the oscillator; the rows are the
bank bench's.

| corner | worst \|Cp - Cn\| over the 32 codes | Cdiff code 0 / 31 | mean step | largest step off the mean | bank Q at codes 0 / 16 / 31 | passive tank codes 0 / 31 |
|---|---|---|---|---|---|---|
| tt | below 0.1 aF (printed 0.0000 fF) | 53.87 / 134.42 fF | 2.598 fF | 0.86 % | 167 / 63.5 / 55.6 | 7.628 / 6.610 GHz |
| slow | below 0.1 aF | 56.65 / 146.97 fF | 2.914 fF | 1.79 % | 257 / 46.2 / 36.8 | 7.360 / 6.328 GHz |
| fast | below 0.1 aF | 51.09 / 121.80 fF | 2.281 fF | 0.19 % | 122 / 73.6 / 73.3 | 7.907 / 6.908 GHz |

With the first, 2-finger switches (both end diffusions on the n-side switch node) the same run
at tt gave |Cp - Cn| = 12.48 fF at code 0 (docs/failures/cap_bank-side-asymmetry.md). Each
cell's switch has three fingers, so each switch node has one end and one shared diffusion;
every other device and wire of the cell is an equal a/b pair, so the schematic is symmetric by
construction and the drawn unit cell must be its own mirror image about the line between its
two switch nodes.

## Wire bench (`wire`)

`signoff sim signoff/iresclk.toml wire --corner CORNER` (and `python3 benches/wire.py` with
IRESCLK_CORNER), schematic; runs of 2026-12-19 on the bank branch at 38755fe (before the osc
part's merge; the wires and their bench have not changed since, and were not run again here). Req and Ceq of each of the four ladders are now held against R/3
and C of the ladder's element totals: every Rw_* and Cw_* value of that clk_wire instance read
from ngspice as simulated (wire_r, wire_c in), each resistor at the corner's temperature by
its own tc1 and tc2. The totals: R = 3.420 / 5.163 / 2.294 ohm, C = 268.0 / 294.8 / 241.2 fF
(tt / slow / fast), equal to 2.85 ohm/mm x 1.2 mm x wire_r x (1 + 3.8e-3 (T - 27)) and
(140 fF/mm x 1.2 mm + 4 x 25 fF) x wire_c.

| corner | req_error_pct | ceq_error_pct | tank_q_error_pct | coil_q |
|---|---|---|---|---|
| tt | 0.7622 | 2.5e-06 | 0.0359 | 10.0 |
| slow | 0.7622 | 1.9e-05 | 0.0799 | 7.28 (the row is judged at tt only) |
| fast | 0.7622 | 3.4e-07 | 0.0208 | 13.4 (the row is judged at tt only) |

Cost: 2.3 s of one core a corner (`/usr/bin/time`), 7 s for the three corners, within the
1 core-minute asked.

## What the design's owner should know
- **The rows are met at every corner**, with the thinnest spare 2 codes: below the band at
  fast (6.806 and 6.830 GHz at codes 31 and 30) and above it at slow (7.222 and 7.188 GHz at
  codes 0 and 1). A corner that moved the codes by some 45 MHz (fast, down) or 40 MHz (slow,
  up) more would lose that spare code; the other spare counts are 10 or more.
- **The amplitude loop trips at every corner** (threshold 29 / 55 / 15 at tt / slow / fast,
  held codes 29 / 55 / 14 with the reset code 28). At slow its trip lies at code 55 of 63, and
  code 54 settles only about 1 mV below vref_pk, inside the pk ripple that the clock's
  feed-through makes (about +-0.7 mV): the real loop may hold 54 or 55 there.
- **The bench's cost is over its budget** (6.3 / 8.1 / 5.7 core-minutes against 5; see Cost).
- The residual pull of the incoming clock through the gated injection pair still beats with
  the free-running oscillator: at tt, bank code 16, 40 ns runs show pk moving by about
  +-0.7 mV and the tank amplitude by about +-0.25 % at the 47 MHz beat (the amplitude check
  above).

## With the drawn bank (the sign-off run of f6cac44)

2026-12-19, the CI run of commit f6cac44 (`time bash .ci/run` in a fresh clone; run folders
build/signoff/iresclk/spec/bank/CORNER of that clone): the same bench on the drawn bank's
capacitance-only extraction (docs/results/bank_layout.md) with the coil re-centred for it
(1.7125 nH, analog/coil.spice); schematic, cap_bank extracted. The runs above are of the
schematic bank with its wire estimates and the coil at 1.761 nH.

| corner | amplitude code | codes below 6.85 GHz | codes above 7.15 GHz | code 0 / 31 | largest in-band gap | half lock range at the in-band codes | step_over_half_lock | core-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 30 | 13 | 9 | 7.432 / 6.550 GHz | 34.03 MHz (codes 8, 9) | 90.45 MHz (codes 9, 13, 18) | 0.3762 | 4.0 |
| slow | 57 | 22 | 1 | 7.184 / 6.276 GHz | 38.47 MHz (codes 0, 1) | 75.99 MHz (codes 1, 5, 9) | 0.5063 | 4.6 |
| fast | 15 | 3 | 18 | 7.665 / 6.808 GHz | 30.46 MHz (codes 17, 18) | 106.68 MHz (codes 18, 23, 28) | 0.2856 | 3.5 |

Every bank row is met; the top of the band at slow keeps one code (34 MHz) where it kept three.
Plots: docs/plots/tuning_CORNER.png, drawn from these run folders.

## The bank rows on later injection paths (the lock range moves, the bank does not)

The bank bench's lock-range figures follow the injection path; the bank, the coil and the
free-running codes did not change with it. Runs of `signoff sim signoff/iresclk.toml bank
--corner C -j 1`, schematic, cap_bank extracted:

| design | half lock range, tt / slow / fast | bank_step, tt / slow / fast | spare codes below / above, tt; slow; fast |
|---|---|---|---|
| the pair on the pins, 24 um gated short (the sign-off run of f6cac44, above) | 90.45 / 75.99 / 106.68 MHz | 0.3762 / 0.5063 / 0.2856 | 13 / 9; 22 / 1; 3 / 18 |
| gated at 0.3 vdd, 64 um short, the pair behind a ppf_buf that ran through band search (the CI run of de5c45f) | 76.1 / 58.9 / 94.6 MHz | - | - |
| ppf_buf's tail switch on its pair's enable, 8 um short (commit c665453), injection code 32 | 91.35 / 72.56 / 109.83 MHz | 0.3751 / 0.5385 / 0.2796 | 13 / 9; 22 / 1; 3 / 18 |
| the same path at the injection code in use now, 48 (the CI run of 9dded0c, `.ci/run` in a fresh clone, 2026-12-22) | **118.86 / 91.26 / 141.35 MHz** | **0.2989 / 0.4282 / 0.2173** | 13 / 9; 22 / 1; 3 / 18 |

Every bank row is met on the present path. At code 32 the lock range at slow was 4.5 % below
the pair on the pins, and the lock bench's preset margin (at most 0.8 aimed) was not met at
slow; the injection code 48 and band search's nearer code bring it to 0.39 at 7.0 GHz and 0.65
with the clock anywhere in the band at slow (docs/datasheet.md, section Preset margin;
docs/failures/band-search-preset-beyond-lock-range-at-slow.md). The code 48 runs are the same
figures, to the digit, as the runs on copies of ecdae2c with the bank bench's code at 48 that
chose the code (the bank bench holds no logic). Why the range fell and how it came back at
code 32: docs/failures/base-mode-lock-range-fell-with-the-split.md.
