# Compare bench: the planted fault gave no figure at slow, so signoff could not count its catch

**Seen.** With the two judged phase steps at band search's code c (runs of the merged tree at
1fca9fa, `signoff sim signoff/iresclk.toml compare --corner slow -j 1` on a copy with
tests/faults/inj_dac_code_bits_swapped.patch applied; schematic, cap_bank extracted), the
faulted whole deck's lock from time 0 still moved before the first step at 20 ns, so the bench
refused it and exited non-zero: no figure at slow, where tt and fast printed failing ones
(36.02 and 36.1 %). A trial with the first step at 40 ns settled the lock, but the return from
30 degrees had not settled 19 ns after the step. signoff counts a run with no figure as an
error, and an error in any corner's run leaves the item unjudged: a fault whose row errors at
one corner is not caught (tried on a throwaway configuration of one command bench that fails
its row at two corners and prints nothing at the third: "no item of spec:r went from pass to
fail").

**Cause.** At slow band search's code c runs a whole step above the clock (the block deck's
code 4 at 7.03266 GHz), where the fault's deck, with about half the injection, locks near the
edge of its own lock range and settles slowly (the restoring slope falls as the cosine of the
locked phase, and a slower mode of some 7 ns rides on it).

**Fix.** The judged steps, and the model's own fit, run at the nearer to the clock of c and
c + 1 (compare.judged_code; code 5 at slow, 6.99600 GHz), near the lock's centre at every
corner. The fault then prints 48.36 % at slow (caught), the clean deck 17.53 % (met; 5.555 %
at code 4); tt and fast keep their code. Figures and runs: docs/results/model.md, section The
judged steps at the nearer code.
