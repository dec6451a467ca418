# cml2cmos's gated output stage: the closed loop found no operating point at slow

**What failed.** The CI run of 666346f (2026-12-22, `.ci/run` in a fresh clone, SIGNOFF FAIL):
the lock bench at slow, presets -1 and +1, and the planted fault's compare run at slow gave no
figure: "no operating point with any of ['klu rshunt=1e9', 'klu rshunt=1e10', 'rshunt=1e10']"
(gmin and source stepping failed, every node NaN). The same benches at tt and fast, the
compare bench on the design itself at slow, and the refstop bench at slow ran.

**Cause.** With no input the AC-coupled, self-biased stages of cml2cmos sit at their
threshold, and where the output stage then settles sets the DC state of the TSPC counter
behind it. The NAND2 that replaced the output inverter (clock NMOS 4u over en NMOS 12u,
clock PMOS 7u) had a lower threshold: at slow its output sat at 0.585 V at DC against the
inverter's 0.706 V (the front end at DC: cml_buf, cml_div2, cml2cmos and two tspc_div2, inputs
at vdd), the second tspc_div2 of the oscillator chain settled high instead of low, and the
counter's other stages flipped with it, clk_ctl low instead of high. On that DC state the
closed loop's deck with the logic under d_cosim found no operating point. Scratch decks of the
CI run's slow lock deck: with the inverter in both chains, or the NAND in the reference chain
alone, the operating point converged; with the NAND in the oscillator chain alone (its en on
the supply), it failed.

**Fix (applied).** The stage sized to the inverter's transfer curve: the clock NMOS 3.5u
over an en NMOS of 24u (the stack nearly the clock device alone) with the 7u PMOS puts the
output at 0.695 / 0.729 / 0.779 V at DC at slow / tt / fast, against the inverter's 0.706 /
0.734 / 0.770, and the counter settles in the inverter's DC state. The slow lock deck of that
CI run and the faulted compare deck then reach their operating point (scratch decks with the
new cml2cmos in place); in the chain runs the duty cycle into the first tspc_div2 is 0.507 at
slow against the inverter's 0.502 (analog/cml2cmos.spice).
