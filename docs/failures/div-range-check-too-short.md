# Divider bench: the front end's range check passed where the whole chain fails

**What failed.** The first screen of the margin search (benches/blocks/div_margin.py) ran
div_tb's front end as the bench's range part does (110 input cycles, the last 36 checked) and
took its edge for the chain's: at the slow corner, with the tank stand-in at 0.5651 V peak a
side, the front end divided at 8.40 GHz and not at 8.45 GHz, yet the whole oscillator chain,
counted as div_tb counts it (120 cycles of start-up, 640 counted), failed at both: at
8.40 GHz neither fb nor clk_ctl had equal periods, at 8.45 GHz fb held 48 input cycles a
period.

**Cause.** The first tspc_div2 divides correctly for about the first 140 input cycles and
then begins to miss clock edges: its periods at 8.40 GHz ran 4, 4, ... (21 periods), then
4, 4, 8 over and over (input cycles per period of the first cell). Its clock, cml2cmos's
output, swings only from -0.01 to 0.98 V (vdd 1.14 V) with a duty cycle of 0.45 there, and
settles over some 80 cycles after start-up. A check that ends at cycle 110 never sees the
settled state. The range part's span on the results page "Divider chains: margin, counts, current" (section
"The front end: range, swing, currents, self-oscillation": "4 to 8.5 GHz" at slow) is of that
short check and is the front end's, not the chain's.

**Fix.** The margin search's screen now runs the front end for 300 input cycles and checks
it after the chain count's 120 cycles of start-up; its edge at slow then fell to 8.35 / 8.40
GHz, the whole chain's. Every edge that the search reports is in any case that of the
whole-chain count at both ends of the last bracket. div_tb's range part is unchanged; the
results page says what its span is.

**Run that showed it.** `python3 benches/blocks/div_margin.py --corners slow --workdir DIR`
with the 110-cycle screen, 2026-12-21 (stopped after the two whole-chain runs; the waves of
the 8.40 GHz run read for the first cell's periods).
