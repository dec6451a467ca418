# Bank bench: a decision run left undecided next to the trip at slow

**What failed.** The first free-detector version of the bank bench failed at slow
(`signoff sim signoff/iresclk.toml bank --corner slow`, 2026-12-19, on the working copy of
that day, not committed): at amplitude code 54 the I detector's output still lay
1.16 mV below vref_pk after 12 ns, moving +0.03 mV/ns, with a fitted settled level 0.99 mV
below; the bench asked for 1 mV and stopped with "does not settle clearly".

**Cause.** Code 54 settles about 1 mV below the trip; a fixed margin of 1 mV on the fitted
settled level cannot decide a code that close, though the output has all but stopped.

**Fix.** In the 12 ns run a fitted settled level on the same side as the output also decides
when at most a quarter of the output's distance from vref_pk is left to go by the fit
(`settled_side`, settled_fraction; code 54: 0.17 mV of 1.16 mV). The 6 ns run keeps its 3 mV
margin, since its fit still misses the amplitude's own slow settling (2 mV at tt).

**Seen again, not repaired.** 2026-12-19, `signoff sim signoff/iresclk.toml bank` at tt on a
trial design (the drawn bank of 763802f with the coil at 1.761 nH, not committed): code 29 ended 0.40 mV under vref_pk, moving +0.25 mV/ns, its
fitted level -0.73 mV on the other side: undecided in 12 ns, and the bench exited 1 (the
row failed as not measured, as it should). The design that landed (the coil re-centred for
the drawn bank) decides every code at every corner; a design whose amplitude lands within a
millivolt of the trip at some code can meet this again.
