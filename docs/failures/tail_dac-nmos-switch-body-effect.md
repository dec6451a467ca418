# tail_dac: NMOS series switches starved the code legs

**What failed.** The first tail_dac switched each binary PMOS leg with an NMOS series switch
between the leg's drain and the output diode (gate on a_i, source at icore). At amp_code 40
the DAC delivered 411 uA at tt and 288 uA at slow instead of the intended 470 uA, and the
oscillator's current fell with it (3.65 mA at slow against 5.4 mA at tt, stand-in tank).

**Cause.** The switch's source sits at icore (about 0.55 V), so with its gate at vdd it has
only 0.6 V of gate drive and, with its bulk at vss, a body-raised threshold: it ran near
threshold and dropped 0.46 V at tt (leg drain at 1.0 V), pushing the PMOS legs out of
saturation. At slow (1.14 V, 125 C) it was worse.

**Fix.** PMOS switches between vdd and each leg's source, gate driven by an inverter from
a_i (full gate drive, no body effect), one switch per PMOS unit of the leg, with the same
switch held on in the reference diode and the always-on legs so that all legs see the same
drop. Afterwards the DAC gives 461 / 434 / 494 uA (tt / slow / fast) at code 40, and the
48 core tail units carry 50.4 uA each at tt.

**Runs.** DC operating point of tail_dac with a 48-unit replica tail load, codes 0, 1, 40 and
63 at the three corners (a scratch deck in the qosc run folder), and
`python3 benches/blocks/qosc_tb.py --corner slow --tank standin --code 40` before and after.
