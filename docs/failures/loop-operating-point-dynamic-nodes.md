# Closed loop: no operating point with the transistor dividers and latches

**What failed.** The first deck of the whole analog IP on transistors (benches/loop.py, tt,
bank code 16, free-running) stopped before its first time step: "Transient op failed,
timestep too small", gmin and source stepping both failed (node named: xana.xbias.enb).

**Cause.** Not the bias: runs with stand-ins for parts of the IP showed the operating point
converging as soon as the divider chains (cml_buf to tspc_div2) or the detector and
comparators (bbpfd, sa_cmp) were stand-ins. The TSPC flip-flops and the latches have dynamic
nodes that float at DC (a TSPC stage holding with its clock static, a latch at its
metastable point), so the DC matrix is near singular there.

**Fix.** `.options rshunt=1e9` in the loop deck: 1 Gohm from every node to ground, at most
1.3 nA a node, nothing at 7 GHz or 218.75 MHz. The operating point then converges in about
14 s with every block as transistors. Seen in runs of benches/loop.py decks in a scratch
folder (all blocks transistors; dividers as stand-ins; bbpfd and sa_cmp as stand-ins).
