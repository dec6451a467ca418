* ref_ppf: passive RC quadrature split of the incoming clock (quadrature-injection mode).
*
* Ports: in_p in_n i_p i_n q_p q_n vss
*   in_p/in_n  the incoming clock at the IP's pins ref_p/ref_n (7.0 GHz, 250 mV peak a side
*              about 0.8 V, from 50 ohm a side)
*   i_p/i_n    the I phase: a low-pass of the input (lags it by atan(w R (C + CL)))
*   q_p/q_n    the Q phase: a high-pass of the input, 90 degrees ahead of i_p/i_n
*   vss        ground: the shunt elements' return and the devices' substrate
*
* Topology: one RC-CR stage on each side, four rppd and four cap_cmim:
*   in_p -R- i_p -C- vss          (low-pass)      in_n -R- i_n -C- vss
*   in_p -C- q_p -R- vss          (high-pass)     in_n -C- q_n -R- vss
* Why one stage of this form, and not a cross-coupled polyphase ladder: the low-pass G/(G+sC+Y)
* and the high-pass sC/(G+sC+Y) of one input node share their denominator for any load Y that
* is the same on both outputs (the two ppf_buf inputs are identical) and for any source
* impedance, so I and Q are 90 degrees apart at every frequency and at every corner of the
* kit's R and C; only device mismatch (R to R, C to C, load to load) turns the phase, about
* (dR/R + dC/C)/2 rad.  What the corners move is the amplitude ratio |Q/I| = w R C: 1.02 at
* tt, 1.25 at slow (rppd and cap_cmim both high, wcs), 0.83 at fast (bcs), which the buffers
* and the injection pairs, driven towards full switching, compress.  A second stage with
* staggered poles would flatten that ratio over the corners, but it costs another 3 dB or
* more of a swing that is already a third of what the pins gave the I pair (not built; the
* split's results page gives the figures).
* Outputs to the two ppf_buf (analog/iresclk_top.spice): their in sides are on in the
* quadrature-injection mode; in the base mode the I buffer takes the pins' clock instead and
* the split's outputs drive only the off in-pairs' coupling capacitors.
* No port to vdd: the split is passive; its outputs sit at 0.8 V (I, through R) and at vss (Q,
* through R) for DC, and ppf_buf couples them in through its own capacitors.
*
* Sizes and their reasons (design sweeps of the injection path, tt; benches/blocks/ppf_tb.py
* gives the figures at every corner):
*   R: rppd w=4u l=3u, about 0.2 kohm: low enough that the buffers' input (some 45 fF through
*     their coupling capacitors) takes little of the swing, high enough that the 50 ohm source
*     keeps most of it.  The split's output is 0.52 of the pins' voltage, 0.23 V peak
*     differential at tt in the design sweep.
*   C: cap_cmim w=8.5u l=8.5u, about 112 fF: w R C = 1 at 7.0 GHz at tt (equal amplitudes).
*   4 um wide resistors for matching (the mismatch of rppd falls with area) and for some 1 mA
*     peak of 7 GHz a resistor.
* Estimated wiring parasitics (Cw_*): 3 fF on each output, 2 fF on each input; stated
* estimates, not extracted.
.subckt ref_ppf in_p in_n i_p i_n q_p q_n vss
XRIP in_p i_p vss rppd w=4u l=3u b=0
XRIN in_n i_n vss rppd w=4u l=3u b=0
XCIP i_p vss cap_cmim w=8.5u l=8.5u
XCIN i_n vss cap_cmim w=8.5u l=8.5u
XCQP in_p q_p cap_cmim w=8.5u l=8.5u
XCQN in_n q_n cap_cmim w=8.5u l=8.5u
XRQP q_p vss vss rppd w=4u l=3u b=0
XRQN q_n vss vss rppd w=4u l=3u b=0
Cw_ip i_p vss 3f
Cw_in i_n vss 3f
Cw_qp q_p vss 3f
Cw_qn q_n vss 3f
Cw_rp in_p vss 2f
Cw_rn in_n vss 2f
.ends ref_ppf
