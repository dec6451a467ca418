# inj_dac: the LSB and the full scale came out 24 % low

**What failed.** The first inj_dac built every bit from half-width copies of the bias unit
(sg13_lv_nmos w=1u l=0.26u, m = 2^k), expecting 25 uA each at the unit's gate voltage.
Its bench (tail held at 0.25 V) gave an LSB of 19.1 uA and a full scale of 1.20 mA instead
of 1.575 mA (tt).

**Cause.** Two effects. (a) The bench held the tail at 0.25 V, where the l=0.26u devices are
at the edge of saturation: a full unit carried 41.4 uA there, against 50 uA with its drain
near the reference diode's 0.55 V. (b) The narrow-width effect: at the same gate voltage the
drain current is linear in width with an offset of about 0.16 um, so a w=1u device carries
0.46 of the unit's current, not half.

**Fix.** Bits 1 to 5 are copies of the unit itself (w=2u l=0.26u, m = 1, 2, 4, 8, 16), so they
carry exact multiples of the bias reference's current; bit 0 alone is narrower, trimmed to
w=1.08u for 25 uA. The bench now measures the weights with the tail at 0.6 V and, separately,
at 0.3 V (near where the injection pair holds it), and reports both; the 14 % shortfall at
0.3 V is a headroom property of the tail, recorded as an open point rather than hidden by
a trim.

**Runs that showed it.** `python3 benches/blocks/bias_tb.py --corner tt --part bias dac`
on the first version (tail at 0.25 V): dac_1_ua = 19.09, dac_2_ua = 41.40, dac_63_ua = 1202;
then with w=1.2u for bit 0 and the tail at 0.6 V: dac_1_ua = 28.26, dac_2_ua = 50.06.
