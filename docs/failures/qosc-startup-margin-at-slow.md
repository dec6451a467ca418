# The oscillator's start-up margin at slow is about 1.2, argued at tt alone

**What failed.** qosc's header argued start-up at tt alone: one core device's gm of 8.0 mS
against the 2/Rp_diff of about 3 mS that the loaded tank needs.  Measured at every corner
(benches/blocks/qosc_margin.py, commit dd784bb, schematic with cap_bank extracted; the core's
small-signal admittance at its balanced point against the loaded tank's, both from AC runs),
the margin in the wanted mode at the reset amplitude code 28 is 2.18 to 2.77 at tt, 3.74 to
4.64 at fast, but **1.19 to 1.54 at slow** (1.19 at bank code 31, 1.33 at bank code 16), and
the I pair alone, without the coupling's help in the wanted mode, gives 0.97 at slow's bank
code 31: it would not start that tank by itself.  Every judged start of the sweeps under
mismatch still settled, but at slow's bank code 31 with the tanks' loads the slowest took
22.6 ns to 90 % amplitude and one (seed 14) had not settled after 45 ns when its longer run
was stopped (docs/results/osc.md, section Start-up margin and start-ups under mismatch).

**Cause.** At slow the tank's loss is at its highest (Rp_diff 402 ohm at bank code 31, 453
at 16, against 587 and 655 at tt): 87 % of it is the coil (2.15 of 2.49 mS at bank code 31,
from analog/coil.spice's own parameters, R/(R^2 + (wL)^2) at the start-up frequency, a
calculation and not a run), whose series resistance has the copper temperature coefficient
(tc1 = 3.8e-3: 1.37 times its 27 C value at 125 C) and whose Q of 10 at 7.0 GHz the
specification fixes; the lowest bank code puts the tank near 6.2 GHz, where the coil's
parallel resistance is lower still.  The tanks' other loads are 5 % (0.13 mS), the bank,
wires and gated injection pair the rest.  The core at the
reset code carries only 0.94 mA a device at slow (the tail DAC's current per code falls with
the bias), so gm falls to 6.5 mS, and the core's own losses (its drains' conductance, the
coupling devices, the delay networks) take about a fifth of gm/2.  The reset code itself
cannot simply rise: it was set to 28 for the device stress at fast, cold (docs/results/
osc.md, section Device stress).  The osc bench's start-up row leaves the tanks' other loads
out of its deck, which gives slow a margin of 1.25 rather than 1.19 at bank code 31.

**Fix.** Not made in this change: the core and its codes are unchanged.  What would raise the
margin, with its figures, is in docs/results/osc.md (section Start-up margin and start-ups
under mismatch, "What would raise it"); the margin now has its own bench and make target
(`make startup`), which any change to the core, the coil or the tail DAC should be run
against.
