# lock_det: the phase travel summed since injection on dropped real locks

**What failed.** Reading the lock detector and its bench against the locked loop's physics:
`pos`, `pos_min` and `pos_max` (the phase sampler's travel) were cleared only when inj_en fell,
so the travel added up for as long as the loop stayed locked, and a span of 2 Gray states, or
one jump of 2, raised lol at once, sticky, with no hold and no retry. A locked loop's code moves:
the reference chain's delay against the divide-by-2 tap path (540.9 / 733.0 / 410.8 ps from
input to sample at tt / slow / fast, Divider chains: margin, counts, current, section On the present
design) spreads by 192 ps, 2.7 states, and
moves with temperature and supply; with the bank frozen the locked phase asin(dw / wL) walks as
the free-running frequency drifts. A drift of 1 to 2 states after lock, or a single sample 2
states off, dropped a real lock for good. Near the edge a pull-in slip that straddled the
reference sample read as a beat (about 1 start in 300 at 0.95 and 0.98 of the edge), while
slow beats escaped (at 1 % beyond the edge 275 of 300 starts above and 85 below raised the flag:
the rule saw some 6 samples, 55 ns, less than the beat).

**Cause.** The reference of the travel was the code at sample PH_SETTLE for the whole lock, and
the rule had no persistence: it judged drift and glitches as beats.

**Fix (applied, rtl/lock_det.sv).** The net travel of the code over the last WIN = 8 samples
(the reference is the code 8 samples back, so it follows drift); a code 2 states from the
last accepted one is held back for one sample (a glitch is dropped when the next sample comes
back, a jump counts when the same code comes twice); lol needs the beat on LOL_HOLD = 4
consecutive samples; lock from sample LOCK_AT = 11 when none of the judged samples saw a beat.
The sequencer relocks after a loss of lock (rtl/seq.sv). In the logic bench (the model's plant,
tt): the drift case (192 ps and one bank step over 2000 comparison cycles, the code travelling
3 states) and the glitch case hold the flag; the seeded-start counts are in
docs/results/logic.md.

**Met on the way.** A first emulation of the windowed rule on the plant's streams ignored any
code 2 states away for good: after a pull-in that moved the code by 2 in one sample, the
accepted code never caught up and a third of the locked starts at 0.95 of the edge got lol.
The rule above accepts the code when it comes twice. A relock on lol alone would also have
run on a reference that stops (the frequency check's slip raises lol 3 clk cycles after the
last ref_tick change, lor_det's lor comes up to 7 after it): the sequencer waits RELOCK_WAIT =
8 cycles of lol, within which lor takes it to LOR.

**Run that showed it.** The logic bench of the landed design and its sweeps (model with the tt
parameters), read against the locked loop's phase; the counts of the new rule:
`python3 benches/logic/bench.py`, docs/results/logic.md.
