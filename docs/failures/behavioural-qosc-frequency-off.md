# Bring-up step 0: the qosc stand-in ran ten bank codes above the transistor oscillator

**What failed.** Once the stand-in dividers toggled (see
docs/failures/behavioural-xspice-flop-default-delay.md), the pre-runs of the all-stand-in loop
at tt (since rerun) showed the free-running I tank at 7.37 GHz
at code 11 and 7.30 GHz at code 13, with i_p swinging 0.43..1.97 V; the lock bench's
free-running runs with the transistor leaves gave 7.012 GHz at code 12 and 6.986 GHz at code
13 and i_p about 0.69..1.67 V. A lock run given code 12 (the transistor loop's nearest)
would have started about ten codes (37 MHz each) from 7.0 GHz, outside anything the
injection pulls; those runs were stopped before their end.

**Cause.** The stand-in had 40 fF a side for the devices' capacitance, a coupling lag of 1
kohm and 5 fF (12 degrees at 7 GHz, against the leaf's 59), and ideal tanh current sources
with no loss, so the tank ran faster and with a larger swing than with the leaf's devices.

**Fix.** The stand-in takes the leaf's coupling RC (2.43 kohm, 15.5 fF: 59 degrees), a
differential 2.6 kohm across each tank for the devices' loss, and a capacitance a side tuned
in the lock bench's free-running deck with every block as its stand-in: 90 fF gave code 12 at
7.000 GHz and code 13 at 6.963 GHz, i_p 0.716..1.675 V.
After the inj_pair and peak_det stand-ins got their leaves' tank loads
(docs/failures/behavioural-stand-ins-without-tank-loads.md) it is 77 fF: code 12 at
6.999 GHz, i_p 0.742..1.650 V. The stand-in is bench-only; the IP's
qosc is transistors and unchanged.
