# osc_ph: sense amplifiers straight on cml_div2's latch nodes

**What failed.** The first form of the phase sampler put the two sa_cmp inputs straight on
the oscillator chain's divide-by-2: the master latch's m_p/m_n and the slave's out_p/out_n.
An earlier attempt at the phase sampler (its netlists and runs are not on record) found that
the divider chain then miscounted: the StrongARM's kick-back at each sampling edge disturbed
the CML latches, whose nodes sit behind about 1.2 kohm rppd loads, enough for the chain to
skip or add an input cycle.

**What was seen here.** A scratch transient of the front end (cml_buf, cml_div2, cml2cmos, two
tspc_div2; the tank stand-in of benches/blocks/div_tb.py; two sa_cmp on the latch nodes clocked
at 218 MHz through kit inverters; 400 input cycles, tt, 2026-12-20, the divider of main with
its master nodes brought out as ports) divided correctly over its 340 counted cycles, so the
miscount was not reproduced in that short front-end run. What it showed: each sampler's input
pair (w=4u l=0.26u, some 15 fF of gate) loads a latch node more than the node's own next stage,
and the kick-back moves the latch nodes by some 30 mV beyond their normal swing (m_p 0.422 to
1.136 V against 0.426 to 1.106 V with the taps). The chain's speed margin at the slow corner is
set by that swing (docs/failures/div-chain-slow-corner-margin.md).

**Fix.** A tap pair on each latch inside cml_div2 (a differential NMOS pair of 2u, a tail of
two bias units from the chain's own ibias, 4 kohm rppd loads, 25 fF cap_cmim on each output),
brought out as tm_p tm_n ts_p ts_n; the samplers read the taps. The latch sees the tap's gates
(some 3 fF a node); the kick-back lands on the tap outputs. Both chains use the same leaf, so
the reference chain's divide-by-2 carries the same taps, and the phase sampler's dummy loads
them as the samplers load the oscillator chain's. The chains count right with the sampler on:
the phase part of benches/blocks/div_tb.py and the lock bench (docs/results/phase_sampler.md).
