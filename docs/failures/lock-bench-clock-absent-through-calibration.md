# Lock bench: the incoming clock was kept out of band search and the closed loop's start

**What failed.** Upstream's clock runs before and through calibration, but the lock bench held
it out: its lean-deck band search ran with both clock inputs at their 0.8 V common mode
(`free_frequency`, clock_scale 0), and the closed loop started the clock about one comparison
cycle before injection enable, at the time that aimed the starting error. So neither the
band-search pick nor the state at enable held the gated injection pair's pull, and the
starting error was set by starting the clock late, which the chip cannot do.

**Cause.** The bench was built that way after the pull of an earlier injection pair (before
its gating shorted the gates) had nearly locked the free-running oscillator one code from the
clock at slow (docs/failures/inj_pair-feedthrough-when-gated.md; the results page "Lock bench
runs", section "Earlier bench", round 2). Holding the clock out hid the pull instead of
measuring it.

**Fix.** benches/lock.py runs the clock from time 0 in both decks. The lean deck gives the
gated pull as a figure at the band-search and preset codes (`gated_pull`: the free-running
frequency with the clock at phases 0, 90 and 180 degrees against the clock held at its common
mode): at tt about 0.8 MHz and at slow about 1.1 MHz at most, against codes 5 to 37 MHz from
the clock, too little to move a band-search decision (runs of the results page, section The
clock from time 0). The starting error is set by the clock's phase at time 0 and the choice of
the enabling edge: at the chain's first clk_ctl edge the bench predicts the error that enable
on the next edge, or on the one after, would give, releases the reset on the first inside 120
to 170 degrees, and otherwise makes the run again from time 0 with the clock's phase set.
