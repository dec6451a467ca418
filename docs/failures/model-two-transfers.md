# model: two transfers for one lock, and a quadrature part that moved with the run

**What failed.** The added jitter took (A5), Adler's pole with a fitted quadrature part a at
tau, while the compare bench answered the phase step with Adler's return alone, so the row
model_agreement did not test the transfer that added_jitter integrates. (A5) is no physical
system: far above its poles s G tends to (1 - a) + a / (q tau) (0.88 at tt in the runs of
92fe315: its far value of |s G|^2 was 0.776), not 1, so its own answer to a phase step starts at that fraction of the step. Its
fit moved with the run's length: at slow, with the fit's step toward the oscillator, 1.00 at
3.14 ns in an 18 ns run and 0.64 at 3.53 ns in a 22 ns run; at tt 0.10 at 6.59 ns, which made
the model bench fail its own six-time-constant check (signoff sim runs of d32bf55 and da244e0,
2026-12-21, schematic, cap_bank extracted). On two phase steps of the whole deck at fast
(30 and 150 degrees, the run of d982f3e) Adler's return alone missed the ratio of the settling
times by 17.45 %: the deck's error fell faster than Adler's at first and slower later.

**Cause.** The locked I tank has a second state, the Q tank's phase following it through the
coupling, and its own phase meets a fast change with more stiffness than the static lock
has. (A5) put that state beside Adler's pole as a blend, with no constraint that the phase
start at the full detuning; the phase step's answer had no state for it.

**Fix.** The two-state model (model/adler.py, A6 and A7): Adler's equation whose restoring term
meets a fast change with an instantaneous lock range w_i and gives back w_i - w_L with a lag
tau_s; the static lock is Adler's (the two locked phases still set w_L), s G -> 1 holds. w_i and
tau_s are fitted to the fit's frequency step; the same parameters answer the judged phase steps
(its nonlinear form) and give the locked noise's transfer (its G(s)). On the fast run of
d982f3e, with no new simulation, it predicts the 30 degree step's settling within 0.6 % and
the row's worst figure falls from 17.45 to 11.4 %. The shape of the restoring term far from
the lock stays a sine: the deck returns from 150 degrees faster than the sine gives (the
compare runs in docs/results/model.md).
