# Lock bench: delaying the incoming clock did not move the starting phase error

**What failed.** The lock bench set its starting phase error by delaying the incoming clock:
a pre-run read the free-running oscillator's phase against the clock at injection enable, and
the closed-loop run delayed the clock by that phase, expecting the error to come out near 180
degrees less the locked offset. At slow, preset -1 (code 6), the closed-loop run started with
an error of -11.4 degrees; the fallback (the clock half a period later) would have given the
same. At the other corners and presets the errors were 107 to 169 degrees, which only looked
right.

**Cause.** The oscillator's phase was not its own. Its operating point (bias on, preset codes)
is balanced, so it started from the first edges of the incoming clock fed through the gated
injection pair's gate-drain capacitance. A delayed clock started the oscillator that much
later, and its phase against the clock at enable stayed the same to 0.1 degree (tt, preset
-1: 346.1 degrees at 18 ns in the pre-run with no delay and 346.0 in the run with the clock
113 ps later). The delay changed nothing; a half-period delay inverts the clock and the start
with it.

**Fix.** The bench starts the oscillator itself: a 40 fC current kick into the I tank at time
0 (a current source, no load on the tank afterwards), and the incoming clock's first edge
comes at 3 ns plus the delay, when the oscillator already runs at full swing. The pre-run goes
on 8 cycles past enable to read the locked phase as well, and the delay is chosen so that the
starting error is 135 degrees (at least 90 is the condition). The locked phase does not move
with the delay; the free-running phase at enable moves by 360 f_ref times the delay.

**Runs that showed it.** `benches/lock.py --preset -1` at slow (run folder lock_slow_m1 of
the first round; run a: error -11.4 degrees) and the phases of the pre-run and run a at tt
(lock_tt_m1 of the same round), compared with `lock.phase_at`.
