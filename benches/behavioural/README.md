# Behavioural stand-ins (bench only)

Each file here is a behavioural model of one analog leaf, with the leaf's subcircuit name and
ports, used only by `benches/loop.py --behavioural NAME,...` to close the loop before the
transistor leaf is swapped in (and to find which swap breaks a loop). They use ideal sources,
XSPICE gates and switches on purpose, and are never part of the IP: signoff never lists them
and no signoff bench includes them.

Conventions of the stand-ins: a gate-bias node (ib_*, ibias, icore, icpl) carries the unit
device's gate voltage in the transistor design; in the stand-ins it carries 1 V per mA of the
current that the node stands for, so stand-ins work only with stand-ins on either side of such
a node (tail_dac with qosc, inj_dac with inj_pair, bias_cgm with every user of its outputs).
