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
*   C1, C2 cap_cmim w=25.8u l=25.8u: 1.5 fF/um2 x 666 um2, about 1.0 pF.
*   Poles of the unloaded ladder at 0.38/RC and 2.62/RC (RC = 5 ns): about 12 MHz and
*   83 MHz, well below the chains' 218.75 MHz comparison rate (attenuated about 30 times
*   there) and far below 7 GHz: the 14 GHz ripple is attenuated by
*   more than 10^5. qmon_dac's summing resistors in parallel at the output speed the slow
*   pole up; the bench reports the settling time after a swap.
*   rppd rather than rhigh: the summing with qmon_dac is a ratio of rppd resistors, so the
*   DAC's weight against the average holds at every corner.
* Cw_*: estimated wiring parasitics (not devices): 2 fF on m_p/m_n, 3 fF on each output,
* scaled by the corner's wire_c.
.subckt qmon_avg in_p in_n out_p out_n vss
XR1p in_p m_p vss rppd w=0.5u l=9.6u b=0
XR1n in_n m_n vss rppd w=0.5u l=9.6u b=0
XC1p m_p vss cap_cmim w=25.8u l=25.8u
XC1n m_n vss cap_cmim w=25.8u l=25.8u
XR2p m_p out_p vss rppd w=0.5u l=9.6u b=0
XR2n m_n out_n vss rppd w=0.5u l=9.6u b=0
XC2p out_p vss cap_cmim w=25.8u l=25.8u
XC2n out_n vss cap_cmim w=25.8u l=25.8u
* estimated wiring parasitics
Cw_mp m_p vss {2f*wire_c}
Cw_mn m_n vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_avg
