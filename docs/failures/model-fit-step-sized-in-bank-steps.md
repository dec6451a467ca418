# model bench: the fit's step, sized in bank steps, left the slow corner near the lock's edge

**What failed.** In the CI run of de5c45f the block deck's lock-step run at slow showed no
settled lock, so the model bench (added_jitter) and the compare bench (model_agreement) had
no figure there, and the planted fault fault_circuit_model_row could not be judged.

**Cause.** The fit's step moved the incoming clock down by half a bank step (FIT_STEP = -0.5),
away from the oscillator's free-running frequency. With the base mode's lock range after the
injection path's change (a half range near 59 MHz at slow against 72.6 MHz before) and the
slow corner's bank step of 36 MHz, the step took the residual detuning from about 0.55 to
0.87 of half the lock range, where Adler's pole is slow (sqrt(1 - 0.87^2) = 0.49 of w_L):
the return took about 11.7 ns of the 12 ns run. The run also started the peak detectors' hold
nodes at their operating point, whose slow charge pulls the phase through the run, and the
settle test read the last window's halves, which a slow decay can pass while still moving.

**Fix.** benches/model_bench.py: the step moves the clock TOWARD the oscillator's gated
frequency at the band-search code, by 1.5 times the clock's distance from it (at least a
quarter of a bank step: fit_step_hz), so the residual detuning goes from d0 to about -d0 / 2,
nearer the lock's centre at every corner whatever the lock range; the run after the step is
26 ns and the fit fails a run shorter than 6 of its longest fitted time constant (Adler's 1 /
q after the step or the quadrature part's tau); the hold nodes start (.ic) at peak_det's law
for the gated amplitude at that code; settling is judged on the residual extrapolated from
the decay of the means over the last three half windows (step_figures,
extrapolated_residual), which fails a geometric decay that still has more than a quarter of
the 10 % band to go. The step was not sized as a fraction of the half lock range: the lock
range is what the run measures, and no earlier run of the bench gives it.
