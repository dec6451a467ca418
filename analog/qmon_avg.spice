* qmon_avg: averaging (low-pass) filter of the quadrature monitor, rppd and cap_cmim
*
* Ports: in_p in_n out_p out_n vss
*   in_p/in_n: qmon_mixer's outputs (the commutated 7 GHz clock, ripple at 14 GHz of a few
*   hundred mV). out_p/out_n: the monitor's summing node; sa_cmp's inputs and qmon_dac's
*   outputs join here.
*
* Topology: two RC sections a side, each series rppd and a cap_cmim to vss:
*   in_p -R1- m_p -R2- out_p, C1 on m_p, C2 on out_p (the same on the n side).
*   The series resistor comes first, so the mixer output sees about 5 kohm (not a large
*   capacitor): the passed clock is not loaded and the mixer's switches carry no large
*   charging currents. Capacitors to vss filter the 14 GHz common-mode ripple as well as the
*   differential one. C2 also absorbs the comparator's kickback.
*
* Sizes and why (figures from the transient sweeps of benches/blocks/qmon_tb.py):
*   R1, R2 rppd w=0.5u l=9.6u: 260 ohm/sq x 19 sq + heads, about 5.1 kohm.
*   C1, C2 cap_cmim w=18.3u l=18.3u: 1.5 fF/um2 x 335 um2, about 0.5 pF.
*   Poles of the unloaded ladder at 0.38/RC and 2.62/RC (RC = 2.5 ns): about 24 MHz (the
*   corner, a ninth of the chains' 218.75 MHz comparison rate) and 170 MHz; two poles
*   together attenuate 218.75 MHz about 10 times and the 14 GHz ripple by more than 10^5.
*   qmon_dac's summing resistors in parallel at the output speed the slow pole up. Measured
*   (benches/blocks/qmon_tb.py, schematic, tt): a swap edge settles to half an LSB within
*   about 19 ns (one-clock running mean), start-up within about 30 ns; the comparator's
*   kickback leaves about 1.9 mV peak-to-peak of differential ripple at the summing node.
*   rppd rather than rhigh: the summing with qmon_dac is a ratio of rppd resistors, so the
*   DAC's weight against the average holds at every corner.
* Cw_*: estimated wiring parasitics (not devices): 2 fF on m_p/m_n, 3 fF on each output,
* scaled by the corner's wire_c.
.subckt qmon_avg in_p in_n out_p out_n vss
XR1p in_p m_p vss rppd w=0.5u l=9.6u b=0
XR1n in_n m_n vss rppd w=0.5u l=9.6u b=0
XC1p m_p vss cap_cmim w=18.3u l=18.3u
XC1n m_n vss cap_cmim w=18.3u l=18.3u
XR2p m_p out_p vss rppd w=0.5u l=9.6u b=0
XR2n m_n out_n vss rppd w=0.5u l=9.6u b=0
XC2p out_p vss cap_cmim w=18.3u l=18.3u
XC2n out_n vss cap_cmim w=18.3u l=18.3u
* estimated wiring parasitics
Cw_mp m_p vss {2f*wire_c}
Cw_mn m_n vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_avg
