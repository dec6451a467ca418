# lock_det: the lock flag rose while the loop slipped at a frequency offset

**What failed.** In a bring-up run whose oscillator ran 85 MHz above the incoming clock at the
preset code (an inj_pair stand-in with no drain load, since fixed), the phase never settled
(cycles_to_lock 13 was only a lower bound of a 32-cycle run), yet the lock flag rose at cycle
16 and stayed up to the end.

**Cause.** lock_det raises lock after LOCK_WIN equal bang-bang decisions. A locked loop gives
a constant decision (a constant phase offset), but so does a phase-frequency detector under a
steady frequency offset: the detector keeps its sign while the phase slips. The module's own
header states this limit.

**Fix (not applied yet).** A frequency check that counts ref_tick (the incoming clock / 256)
against clk_ctl over a window and holds lock low while the counts differ. Until it exists the
flag can read lock for an unlocked oscillator; the item stands in signoff/pending.

**Run that showed it.** `benches/bringup.py` step 2 with the earlier inj_pair stand-in
(typical corner, code 11; run folder bringup_old/step02 of that bring-up).
