# At ss, 1.14 V, -40 C the closed loop's divider chains did not divide

**Seen.** `IRESCLK_CORNER=slow SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 python3 benches/lock.py --preset P`
(P = -1 and +1) at 2ddb4d4, 2026-12-22, schematic, cap_bank extracted: the bench stopped with
"no clk_ctl edge in 30 ns: the chain did not start". The oscillator ran from the start (2.1 V
peak to peak differential on the I tank), but in 30 ns the oscillator chain's fb rose once (at
16.4 ns) and the reference chain's ref once (at 24.9 ns), where a dividing chain rises every
4.57 ns. The lean deck before it found its codes as at the other vertices (amplitude code 37,
band search on code 7). Every other vertex of the range locks (docs/results/lock.md, section
The range's vertices). This point is a vertex of the operating range, not a corner of the
specification's rows, and no CI run covers it.

**What the block bench says.** benches/blocks/div_tb.py at the same point (the slow corner's
entry set to 1.14 V and -40 C by a scratch driver; `--only div,chain`; a tank stand-in, not the
closed loop) divides: both chains by 32, 64 and 256, each cml_div2 from 6.5 to 7.5 GHz, the
first TSPC stage at 6.5 and 7.0 GHz but not at 7.5 GHz, so that stage has little margin there.

**Cause.** Not found. Two candidates, neither run: the closed loop's operating point may start
the chains in a state that they do not leave at that point (the chains' dynamic nodes and
cml2cmos's gated output stage, docs/failures/cml2cmos-gated-stage-moved-the-dc-state.md), or
the first TSPC stage may run out of margin with the loop's own tank swing and supply network.

**Fix.** None yet. The point stands on signoff/pending as vertex_ss_1v14_m40.
