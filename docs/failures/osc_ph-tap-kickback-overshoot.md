# osc_ph: the sampler's kick-back lifted the undamped taps to 1.55 V

**What failed.** The first taps inside cml_div2 (a differential pair with rppd loads only, no
capacitor on the outputs) let the sampler's kick-back lift the tap outputs well above the
supply: 1.548 V at tt (vdd 1.2 V; a tail of one bias unit, 50 uA, a 1u pair, loads of about
5 kohm) and 1.546 V at fast (vdd 1.26 V; 100 uA, a 2u pair, about 2.5 kohm, only a 1u x 1u
cap_cmim of a few fF on each output), within 0.06 V of the kit's 1.6 V rating
for the sampler's input gates to their bulk.

**Cause.** At the sampler's clock falling edge (precharge) the StrongARM's precharge devices
pull its input pair's drains from near 0 back to vdd, and the pair's gate-drain capacitance
couples that step into the inputs: some 0.35 to 0.4 V common mode, with a differential part
of some 0.14 V, for about 150 ps on a node of a few kohm and a few femtofarad. The decision is
already latched then, so the kick does not change the code, but it sets the tap's highest
voltage.

**Fix.** A cap_cmim w=4u l=4u (about 25 fF) on each tap output, with the tail at two bias
units (100 uA) and loads of about 4 kohm (rppd w=1u l=15.3u): the kick is divided by the
larger node capacitance, and the tap still gives 0.35 to 0.4 V pp differential at 3.5 GHz.
Peak tap voltage 1.386 V at fast.

**Runs that showed it.** Scratch transients of the front end (cml_buf, cml_div2 with its taps,
cml2cmos, two tspc_div2) with two sa_cmp on the taps clocked at 218 MHz through kit inverters,
400 input cycles of the tank stand-in of benches/blocks/div_tb.py, tt and fast, 2026-12-20:
50 uA / 1u pair / 5 kohm, no cap: 1.548 V (tt); 100 uA / 2u pair / 2.5 kohm: 1.429 V (tt, no
cap), 1.546 V (fast, 1u x 1u cap); 100 uA / 2u / 3 kohm / 25 fF: 1.411 V (fast);
100 uA / 2u / 4 kohm / 25 fF: 1.386 V (fast, the design).
The phase part of benches/blocks/div_tb.py prints the highest tap voltage of each chain
(phase_osc_tap_max_v, phase_ref_tap_max_v) at every corner.
