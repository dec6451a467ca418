# bbpfd: edges lost in the reset's blind time make the frequency sign slip at large phase

**What failed.** With fb at 218.75*(1+0.005) MHz starting 0.31 of a period ahead of ref, the
slow corner (ss, 1.14 V, 125 C) reported "late" for the last 4 of the 64 comparisons, when fb's
lead had grown past about 0.6 of a period (benches/blocks/pfd_tb.py, part freq, slow corner;
the same run at tt gave 64 of 64 "early"). The fb-slow case mirrors it (60 late, 4 early).

**Cause.** The tri-state PFD ignores an input edge that arrives while its flops are held in
reset. After the second edge of a comparison the reset takes the flop's clock-to-Q, the NAND and
the two delay cells to assert (the delay is there so that up and dn both reach full level and
the arbiter has about 0.5 ns, tt, to 0.7 ns, slow, to resolve), the flops' reset-to-Q, and the
same NAND and delay cells again to release. The measured blind time at the slow corner is about
1.8 ns after the later edge, 0.39 of the 4.57 ns comparison period: an fb edge that comes within
it is lost, the next comparison sees ref first, and the sign stays wrong until the phase has
moved through the blind time again. Over one beat period the sign is right for about
1 - t_blind/T of the comparisons (about 60% at slow from this blind time), not all of them; a
plain phase detector would give 50%.

**Fix (applied in the second netlist of bbpfd).** Release the reset without the delay: rstb = OR(rst0, delayed rst0)
(a kit or2 after the delay cells) asserts late and releases as soon as one of up/dn falls, which
removes the release half of the delay (about 0.45 ns at slow). The reset-to-Q of the kit flop
and the arbiter's resolution time set the rest. The second netlist of bbpfd (hand-made flops, see
bbpfd-simulation-cost.md) does this with its own gates: the reset NAND's pull-down runs through
an rppd into a cap_cmim, so the reset asserts late and releases at once. Its blind time at slow
is about 0.9 ns after the later edge, and the same part freq run at slow gives 64 of 64 right in
both directions (the figures stand in the header of analog/bbpfd.spice).

**Run that showed it.** benches/blocks/pfd_tb.py --corner slow --part freq (fb fast and fb slow,
64 comparisons each, counted from the arbiter's held output and from the retimed early/late).
