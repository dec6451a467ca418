# tables: CML delay chains shared one 50 ohm clock source and one bias reference

**What failed.** The first delay_cml table changed when rows were added: the 1 mA,
gm/ID = 10, 0.3 V row gave 0.364 V pp differential swing and 0.90 mA supply current
with 10 chains in the deck, and 0.295 V and 0.90 mA with 30 chains.

**Cause.** All chains' first stages hung on the same pair of 50 ohm source resistors, so the
clock each chain saw was filtered by every other chain's input capacitance; all tails also
shared one diode-connected bias reference.

**Fix.** Each chain has its own 50 ohm resistors from the (ideal) clock sources and its own
bias reference (50 uA into a diode-connected unit, 0.5 pF decoupling). Rows no longer
depend on which other rows are in the deck (same row: 0.424 V, 0.94 mA).

**Run that showed it.** benches/tables/sweep.py --corner tt --only cml before and after,
compared with a 10-chain exploratory run of the same stage.
