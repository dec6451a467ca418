# compare bench: model_agreement judged on a stimulus that mirrored the fit's

**What failed.** The model's locked dynamics were fitted to the block deck's step of the
incoming clock down by half a bank step, and the row model_agreement was judged on the whole
deck's step up by half a bank step. At tt and fast the residual detuning across both steps
lay at 0.05 to 0.2 of half the lock range, where Adler's sine is nearly linear: negating the
block deck's own step-down response predicted the step up as well as the model did (tt 0.0 /
0.2 %, fast 1.6 / 5.9 % for the shift and the settling). The row's figure did not test the
model.

**Cause.** The judged stimulus was the fitted one with its sign changed, in a region where the
response is linear, so any linear predictor built from the fit passed.

**Fix.** The row is judged on a 90 degree phase step of the incoming clock while locked
(benches/compare.py, judged_clock; the model's answer from Adler's equation with the clock's
phase ramp, model/adler.py phase_step_response): a return from a quarter turn, which no sign
or scaling of the fit's response gives. Its first form blended the quadrature part (fitted to
the frequency step) into the return as well; the model then settled 13 and 17 % later than the
deck at slow and fast, and the planted fault fault_circuit_model_row read 16.11 % at slow,
not caught. The quadrature part settles a change of the lock (the Q tank's lag taking up a
new locked state), which a phase step does not make: from 5c2a911 the model's return is
Adler's alone (docs/results/model.md, section "Fitted on one stimulus, judged on another").
That rule was made after the first form's runs, with their answers in view.
A step from a lock at 0.6 of half the lock range was not taken: the planted fault would leave
its whole deck outside its own lock range, with no figure.
