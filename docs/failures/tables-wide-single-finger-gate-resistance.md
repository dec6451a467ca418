# tables: wide single-finger devices made the TSPC clock buffer too slow

**What failed.** In the first TSPC divide-by-2 sweep (sizing tables, delay_tspc) the bench's
clock buffer did not swing rail to rail: at 10 GHz its output stayed between 0.48 and 0.92 V
for the smallest flip-flop and between 0.06 and 0.44 V for another, and at 6 GHz the
wn=1u/wp=2u flip-flop's clock never fell below 0.30 V. The divider's maximum toggle rate
would have been the buffer's, not the flip-flop's.

**Cause.** Two things. The buffer's devices were written as one finger however wide
(ng=1 up to w=16u), and the PSP model's gate resistance grows with finger width: a chain of
FO4 inverters with single-finger devices measured 61 ps / 106 ps (falling / rising output)
per stage, and 55 ps both ways once fingers were at most 2 um. And the buffer's first two
stages had a fanout of 3, too slow for a 50 ps half period with this kit's inverters.

**Fix.** Every bench device wider than 2 um is split into fingers of at most 2 um (junction
areas from the finger layout); the clock buffer is three inverters with fanouts 2, 2 and a
last stage as wide as the clocked gates it drives; a division verdict is only given when the
clock swings 10-90 % (else the row says `clock`). No size now reaches the buffer's limit.

**Run that showed it.** benches/tables/sweep.py --corner tt --only tspc, the 6 GHz and 10 GHz
decks (clock min/max printed from their waveforms), and a five-stage FO4 inverter chain at
tt, ng=1 against fingers of 2 um.
