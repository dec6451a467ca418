# Lock bench: the amplitude search stopped where the comparator would simply decide

**What failed.** At a supply point inside the specification's range that no row runs, the
lock bench stopped before its closed loop: "amplitude code 32: the detector output does not
settle clearly on one side of vref_pk in 12 ns (last -0.584 mV, moving +0.294 mV/ns)". The
real loop decides there anyway, through the comparator's offset and noise, and holds one of
two neighbouring codes or dithers between them.

**Cause.** bank.settled_amp_code treated a decision that its runs could not settle as a
failure, although the amplitude comparator's own offset spread (4.59 mV rms under mismatch,
analog/sa_cmp.spice) is several times that residual.

**Fix.** A code still undecided after the last decision run, with the detector output within
that spread of vref_pk, is taken by the nominal comparator's side (the sign of the fitted
settled level, or of the last output), and the search also gives the code the loop holds with
the other decision (`other_decision_code`). The lock bench checks on its lean deck that this
other code locks at the preset code too, and fails if it does not. An undecided output beyond
the spread still fails. tests/test_bank_amp_search.py holds synthetic cases of each.
