# qmon_mixer: pass switches nearly off with the passed clock re-biased at vdd/2

What failed: the first qmon_mixer re-biased the passed clock (r_p/r_n) at vb = vdd/2 = 0.6 V,
to put the monitor comparator's input common mode at 0.6 V. In the transient bench
(benches/blocks/qmon_tb.py, tt, e = +6 degrees, a 40 ns run) the mixer's output barely moved
and drifted without reacting to the swap edge.

Cause: the cml_buf outputs that drive the switch gates sit at about 1.02 V with only about
+-0.14 V swing at 7 GHz (0.87 to 1.15 V). With the sources at 0.6 V (Vgs 0.3 to 0.55 V, and
the body effect raising the threshold above 0.46 V) the switches spent most of the cycle in
weak inversion: a high, strongly varying on-resistance against qmon_avg's 5 kohm, so the
summing node was set by the DAC and settled slowly.

Fix: vb = 0.375 x vdd (about 0.45 V), an rppd divider of 5:3. The DAC's common mode was
brought to the same fraction of vdd (common-mode resistors to vss), so no common-mode current
flows between the DAC and the mixer. The comparator input common mode is now about 0.45 V,
the bottom of sa_cmp's stated 0.45 V to vdd range (an open point).
