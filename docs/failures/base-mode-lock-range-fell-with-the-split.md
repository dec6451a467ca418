# The base mode's lock range fell when the injection pairs were driven through ppf_buf

**Seen.** In the CI run of de5c45f (`/usr/bin/time -v bash .ci/run` in a fresh clone,
2026-12-21; schematic, cap_bank extracted) the bank bench's half injection lock range at the
code in use was 76.1 / 58.9 / 94.6 MHz at tt / slow / fast, against 90.45 / 75.99 / 106.68 MHz in
the CI run of 460a20c. At slow the lock bench's preset -1 (bank code 3, 68.5 MHz above the
clock) then did not lock: its phase had not settled after 60 comparison cycles and the flag
never rose, so lock_time, lock_flag_time, spur and power had no figure there and the run
failed. The base mode's quadrature samples failed too: in 9 of 10 samples at tt, all 10 at slow
and 2 of 10 at fast the locked run at half a bank step above the free-running frequency still
moved against the clock by 0.34 to 0.47 degrees a nanosecond at its end, so the bench's settle
test refused them (its figure was then the sentinel 90, which the bench no longer prints).

**Cause.** Two changes of the same day weakened the base mode's injection, and their effects
add up:
- the injection pair's gated bias at 0.3 vdd, with its gates' short switch grown from 24 to
  64 um to hold the feed-through: the switch's junctions on the gates take a share of the
  clock's swing (the bank bench at d81503a: half lock range 82.74 / 71.34 / 98.85 MHz, -8.5 /
  -6.1 / -7.3 %);
- the I pair driven through its ppf_buf (a CML buffer with a two-way input) instead of from
  the pins through its own coupling, with ref_ppf loading the pins in both modes (0.41 V peak
  differential on them instead of 0.54 V): a further -8 / -17 / -4 % at tt / slow / fast. The
  split's block bench had given only -4.8 % at slow for the I pair's injected first harmonic
  with the drains held at vdd (benches/blocks/ppf_tb.py at 857d7b7); the loaded, locked tank
  and the bank bench's lock range were not run at slow before the merge.
The quadrature bench's drift is not explained by the lock range alone: its two locked runs
sit 24 degrees apart against the clock, which Adler's law gives for a half range of about 76
MHz, whose pull-in (some 2 ns) is long over by the runs' end. bias_cgm's new core, whose
outputs settle three times slower after an enable, is not the cause either: the bench at tt,
nominal devices, with a1e033e's bias_cgm in an otherwise unchanged tree drifted the same
(-0.384 degrees a ns at +half a step, `IRESCLK_CORNER=tt python3 benches/quadrature.py` on
both, 2026-12-21). Not looked at yet: the peak detectors' hold nodes, which the deck starts at
PK0 plus DPK (values set for the drive before the ppf_buf), moving through the run. The model
and compare benches' block decks at fast (the free-running frequency moving 1.43 MHz within
its window at code 8) and at slow (no settled lock) failed in the same CI run; their cause
was not looked at.

**Fix (the drive; c665453, schematic, cap_bank extracted).** Both causes came from one
need: the clock still reached the gated pair's gates, through a ppf_buf that ran through band
search, so the gated pair needed a large short switch, whose junctions cost drive while
injecting. Each ppf_buf now has a tail switch (port en) on its pair's enable (inj_en for the I
buffer, qen for the Q buffer): off while its pair is gated, it passes 0.03 V peak differential
(its overlaps) against 0.5 V on, and the gated pair's short switch MSH went from 64 to 8 um
(gated residual 0.38 / 0.54 / 0.28 % of the injection at tt / slow / fast against 1.1 / 1.9 /
0.7 % before; injected first harmonic at code 32, drains held, 1.110 / 1.000 / 1.241 mA against
0.995 / 0.856 / 1.128 with the 64 um switch behind the same buffer; `python3
benches/blocks/inj_tb.py`, whose pair now runs behind its buffer as in the top). The buffer's gate bias does not follow en, so it turns on in under half
a nanosecond (its current within 5 % in 0.29 / 0.43 / 2.14 ns, `inj_tb.py --turnon`). A first
version that folded en into the buffer's off lines (kit nand2 in the top) moved the gate bias
through rhigh and turned on in some 10 ns; not kept. The bank bench at c665453 (`signoff sim
signoff/iresclk.toml bank --corner CORNER -j 1`): half lock range 91.35 / 72.56 / 109.83 MHz at
tt / slow / fast (76.1 / 58.9 / 94.6 in the CI run of de5c45f, 90.45 / 75.99 / 106.68 before the
split), bank_step 0.3751 / 0.5385 / 0.2796, low and high spares 13 and 9 / 22 and 1 / 3 and 18.

The margin is not there yet at slow. Band search (benches/lock.py band_search_code) ends on
code 4 or 5 at slow (code 5 runs 1.0 MHz below the clock, within a vote's 14 MHz either way),
so preset -1 can start at code 3, 73.7 MHz above the clock: 1.02 of the half range at the
clock (`python3 benches/preset_margin.py` on the three runs; 0.72 at tt, 0.60 at fast), 1.22
with the clock anywhere in band search's window (0.79 / 0.60). The design wants 0.8 at every
corner. The bank bench with the injection code at 40 (a copy of c665453 with the bench's
RESET_INJ at 40, the logic's reset value unchanged): see the results below.

What else would restore the base mode's drive at slow, each to be shown on
the bank bench's lock range at slow and the lock bench's preset -1 there before a CI run: a
ppf_buf with more gain at 7 GHz at slow (its tail and loads are set by its output common
mode, so more current needs lower loads); the base mode's drive taken past the split's load
on the pins; a higher injection code in use (the logic's reset value of INJ, 32, and every
bench that uses it). The lesson for the process: a change to the injection path is checked on
the bank bench's lock range at every corner, not on the drive's first harmonic alone.

Two trials, neither kept (`signoff sim signoff/iresclk.toml bank --corner slow -j 1` on copies
of d817e72 with one change each, 2026-12-21; schematic, cap_bank extracted; the half lock range
at the smallest of codes 1, 5, 9, against 58.90 MHz without the change):
- ppf_buf's tail from 50 to 70 units with its loads shortened from 3.6 to 2.6 um (the same
  output common mode): 63.24 MHz (+7.4 %);
- the bank bench's injection code 40 instead of 32 (the logic's INJ reset value unchanged):
  66.76 MHz (+13.3 %).
Neither alone brings the range over the 68.5 MHz that the preset -1 needs at slow with room;
the two together were not run.
