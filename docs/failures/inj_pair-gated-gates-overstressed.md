# inj_pair: gated, its gates at vss against drains on the tank, over the kit's 1.6 V

**What failed.** With en low the pair's gate bias vbg was pulled to vss while its drains sit on
the I tank, whose peaks reach vdd + A: |Vgd| of the gated pair reached about 1.63 / 1.68 / 1.71
V at slow / tt / fast at the amplitude codes in use, and about 1.9 V at fast, -40 C, at the
reset amplitude code 28, through every band search and every loss of reference. The kit's lv
MOS models rate every terminal pair at 1.6 V (VGD_MAX and the others, checked with SWSOA). The
project's stress bench had judged Vgs and Vgd against 1.65 V and Vds against 1.5 V, and only
with injection on, so it never saw the gated state.

**Cause.** A gate bias chosen for "off" alone (vss), with no look at the drains' swing above
vdd; a floating tail left Vds about as high.

**Fix.** While gated the gates and the tail are held at 0.3 vdd by a switched rhigh divider
(0.353 / 0.369 / 0.387 V at slow / tt / fast), which keeps |Vgd| and Vds within 1.6 V for tank
peaks up to about 1.95 V (the gated pair's largest Vgd is now 1.578 V, at fast at reset, where
it was 1.968 V), and the short switch between the gates grew from 24 to 64 um so that its
channel, now at 0.3 vdd, still holds the feed-through with injection disabled at 1.146 / 1.873
/ 0.717 % of code 32's injection (tt / slow / fast; 1.08 / 1.66 / 0.76 % before). A first
choice of 0.28 vdd left 1.6001 V at fast at reset. The larger switch's junctions on the gates
cost 8.5 / 6.1 / 7.3 % of the lock range at tt / slow / fast (bank rows still met). The stress
bench now runs every state (reset, band search, locked, loss of reference) at every corner
against the kit's 1.6 V on every terminal pair. The tank's own peaks against vss (drain to bulk
and gate to bulk of every device on a tank node) stay over the rating; that is the tank's
amplitude and bias, not this block's (the results page on device stress).
