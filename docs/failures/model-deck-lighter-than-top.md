# model: its oscillator deck lost step with the top level (model_agreement 22.93 % at tt)

**What failed.** In CI the compare bench printed step_error_pct = 22.93 at tt (limit 20; 12.06
to 22.93 over the corners). Rerun on a copy of main at commit 44670c0 (the model bench's import
fixed, nothing else; 2026-12-19) it gave the same 22.93: the
whole deck's settled shift -14.21 deg against the model's -10.95 (22.9 %), settling 6.27 against
5.19 ns (17.2 %), bank step 29.97 against 30.38 MHz (1.4 %).

**Cause.** The oscillator deck of benches/model_decks.py, from which the model takes its bank
law, its band-search code and its lock, no longer matched analog/iresclk_top.spice: it had no
Q-tank dummy of the injection pair (the top carries one since the pair became AC-coupled and
gated, about 6 fF across the tank at 7 GHz by the pair's header) and left the chain's input
buffer unloaded (the top drives the chain's cml_div2 with it). Its oscillator ran 28.7 MHz
faster than the whole deck's at the same code (code 14: 7.00238 against 6.97367 GHz), so the
model picked code 14 as band search's code, where the whole deck sits 26 MHz below the
incoming clock: it locked far from where the model put it, and Adler's equation fitted at the
model's lock did not describe the deck's.

**Fix.** The oscillator deck carries the pair's dummy on the Q tank (ref inputs at vss, tail
open, en on inj_en) and the chain's cml_div2 behind the I tank's buffer. Its frequency now sits
3.1 to 3.5 MHz under the whole deck's, both pick the same code, and step_error_pct is 5.89 /
4.81 / 7.96 at tt / slow / fast (docs/results/model.md as of commit 2900095; the page now
gives later runs).
