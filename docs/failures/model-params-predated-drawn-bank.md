# The logic bench ran on model parameters made before the drawn bank

**Seen.** The committed model/params/*.toml, which the logic bench reads (the tt file), were
written by the model bench on the schematic bank with its wire estimates and the coil at
1.761 nH; after the drawn bank and the coil's re-centring the CI's own model runs gave other
values (band-search code 12 for 13 at tt, lock range 158.6 MHz for 155.9). The logic rows and
the cold-start plot were still those of the old plant; the files' header also said "from the
schematic" where the runs held the extracted bank.

**Cause.** The parameter files are generated and committed by hand (`benches/model_bench.py
--write-params`), and the design change did not regenerate them; the header's source was a
fixed word.

**Fix.** The three files generated again on the present design (2026-12-19; every value the
same as in the CI's model runs), their header now from the netlist's own source
(spice.netlist_source). On them the logic bench's lor_flag is
12 cycles for 10 and the no_lock flag stands 30 and 38 cycles for 34 and 30
(docs/results/logic.md, section With the parameter files of the drawn bank).
