* cml2cmos: CML (3.5 GHz, about 0.4 V single-ended swing around 0.85 V) to rail-to-rail CMOS.
*
* Ports: in_p in_n out en ib vdd vss
*   en   CMOS enable of the output stage: high passes the clock, low holds out high.  The
*        reference chain drives it from ref_det's ok (the incoming clock is there); the
*        oscillator chain ties it to its supply, so that both chains keep one output stage.
*   ib   NMOS gate-bias voltage node from bias_cgm (ib_cml; unit device w=2u l=0.26u = 50 uA):
*        the current of stage 0 (below).
*
* Topology: stage 0, a current-biased push-pull amplifier on each input, then the self-biased
*   inverter chain.  Stage 0: the input is AC-coupled (cap_cmim) to the gate of an NMOS, which
*   an rhigh resistor from its drain holds at the NMOS's own Vgs, and, through a second
*   cap_cmim, to the gate of a PMOS biased through rhigh from vq, the gate of a PMOS diode on
*   two unit currents of ib: the PMOS is a mirror of that diode (twice its width), so the stage
*   carries four unit currents (200 uA at tt) whatever the threshold voltages, and both devices
*   swing with the input.  Its output is AC-coupled into a self-biased CMOS inverter whose input
*   sits at its own switching threshold through an rhigh feedback resistor, so the duty cycle
*   stays near 50% at every corner whatever the common modes; two further stages bring it to
*   the rails and drive the first tspc_div2, the last a NAND2 with en.  The second and third
*   inverters also carry an rhigh feedback resistor: it holds each one's mean output at its mean
*   input (its threshold), which removes the duty-cycle drift that the small-signal stages build
*   up at the slow corner (without them the first tspc_div2 stopped at 3.75 GHz, ss, 1.14 V,
*   125 C: docs/failures/cml2cmos-duty-drift-at-slow-corner.md).  The active side's stage 0 is
*   on in_n, so that its inversion leaves out in phase with in_p as before; in_p drives the
*   same stage 0 and the dummy first and second inverters behind it, so both outputs of
*   cml_div2 see one load.
*   Why stage 0: a self-biased inverter's current is set by how far vdd/2 lies above the
*   threshold voltages, and at ss, 1.14 V, -40 C that is little: a 3u/6u inverter with its input
*   on its output carries 11.9 uA there, against 44.4 uA at ss, 1.14 V, 125 C and 69.0 uA at tt
*   (an .op of the inverter alone).  Without stage 0, at that point each inverter of the chain
*   passed a 3.5 GHz signal with a gain of about one (0.32 V pp at the first gate, 0.5 V pp at
*   each later stage), the NAND's output swung 0.02 to 0.78 V in runs of cycles, and both chains
*   lost most periods (docs/failures/vertex-ss-cold-low-supply-chains-stall.md).  Stage
*   0's current is the mirror's, so its gain does not fall there: its output swings some 0.7 V
*   pp at 3.5 GHz into the first inverter, which then switches at full swing.
*   The first version of the chain (input stage a self-biased inverter) had no ib port: the
*   stage biased itself; stage 0 needs the chains' bias.
*   A first version with a weak cross-coupled inverter pair between the two sides stuck at
*   the slow corner (docs/failures/cml2cmos-cross-coupled-restorer-sticks.md).
*   Why the output stage is gated: with no clock at in_p the self-biased stages rest at their
*   threshold, and so does out; the first tspc_div2, clocked at mid-rail, then rings on its
*   own (with cml_div2's clock bias pulled off after a stop: 12 / 19 / 39 level changes of
*   the first cell in 35 ns at slow / tt / fast, scratch runs of the front end of 2026-12-22),
*   and the chain counts a clock that is not there.  With en low out stays at vdd, a rail,
*   and the TSPC counter holds (docs/failures/ref-chain-runs-on-after-a-stop.md).
*
* Stage 0, sizes and reasons (ngspice runs made while designing, at ss, 1.14 V, -40 C and at the
* three corners' margin points: the deck of benches/chains.py at other input frequencies, and a
* front end of bias_cgm, cml_buf, cml_div2, this cell and three tspc_div2 on the incoming clock):
*   Current: four unit currents (200 uA at tt, 145 uA at ss, 1.14 V, -40 C, where the unit
*     gives 36.2 uA).  Three units passed 7.5 GHz at ss, 1.14 V, -40 C and failed at 7.7 GHz;
*     four pass 7.7 GHz (the chains' bench deck, both chains at 7.7 GHz: 0 wrong periods).
*   NMOS w=2u ng=2, PMOS w=4u ng=2, l=0.13u: the PMOS twice the NMOS for a symmetric drive; at
*     tt .op the output sits at 0.776 V (the NMOS's Vgs at 200 uA, 100 uA/um), the PMOS at
*     |vgs| 0.774 V with 0.42 V across it (0.35 V at ss, 1.14 V, 125 C and at ss, 1.14 V,
*     -40 C), in saturation at each.  Wider devices load cml_div2: with 3u/6u stages behind 6u
*     coupling capacitors the divider's swing at ss, 1.14 V, -40 C fell from 0.40 V to 0.33 V pp
*     a side.
*   Coupling: two cap_cmim w=4u l=4u (about 25 fF each) into the two gates; rhigh w=0.5u l=15u
*     (about 48 kohm) for each gate's bias, a high-pass corner near 0.13 GHz.
*   vq: the diode w=2u ng=1 (one finger of the stage PMOS's 2u) on two unit devices (m=2), and a
*     cap_cmim w=8u l=8u from vq to vdd so that the stage's kick-back does not move it; both
*     sides' PMOS gates take vq through their own rhigh.
*   Other converters tried at ss, 1.14 V, -40 C (docs/failures/vertex-ss-cold-low-supply-
*     chains-stall.md): resistor-loaded NMOS common-source stages ahead of the inverters (two of
*     them divided at 7.0 GHz there, at some 1.3 mA a cell by their load resistors, but
*     stopped the slow corner at 8.0 GHz);
*     an NMOS pair with a PMOS mirror load on ib (ten units divided at 7.0 GHz there and
*     failed at 7.6 GHz, and several sizes found no operating point in the chains' deck); a cml_buf ahead of the cell (0.39 V pp out, no gain there); a stage 0
*     in place of the first inverter (its output's duty cycle, 0.6 to 0.7, stopped the slow
*     corner at 7.9 GHz).
*   Measured with stage 0 (benches/chains.py, both chains at 7.0 GHz, schematic): 0 wrong
*     periods at each of the twelve crossings of tt, ss and ff devices with 1.14 and 1.26 V and
*     -40 and 125 C, where ss, 1.14 V, -40 C had 108 wrong or missing periods before (the first
*     tspc_div2s gave 13 and 10 of 48 edges; docs/results/div.md, section The range's crossings); the same deck at the margin points: 0 wrong
*     periods at 8.3 GHz (tt), 8.0 and 8.2 GHz (slow), 8.6 GHz (fast and ff, 1.26 V, 125 C),
*     7.7 GHz at ss, 1.14 V, -40 C (7.9 GHz: 84 wrong), and 6.0 GHz at slow, fast and ss,
*     1.14 V, -40 C.  The cell's supply current at DC (.op, inputs at 0.85 V, a tspc_div2 on
*     out): 0.744 / 0.583 / 1.083 mA at tt / slow / fast (0.321 mA at ss, 1.14 V, -40 C), of
*     which stage 0 and vq take 0.5 mA at tt; out rests at 0.772 / 0.720 / 0.835 V at DC.
*
* Stages 1 to 3 and the output stage, sizes and reasons (docs/tables holds no inverter delay
* table; the stage sizes come from
* ngspice sweeps at ss, 1.14 V, 125 C with a 0.2 V peak CML source of 1.2 kohm, made while
* designing with the decks of benches/blocks/div_tb.py).  The self-biased point from a tt .op
* of the schematic (run div_op: cml2cmos on cml_div2's outputs at zero clock, driving
* tspc_div2): stage 1's input and output at 0.614 V; its NMOS at vov 0.161 V, 23.0 uA/um,
* gm/ID 9.73, against row l=0.13 vov=0.15 of docs/tables/gmid_nmos_tt.csv (gm/ID 10.16,
* ID/W 19.6 uA/um, fT 19.7 GHz); its PMOS at |vgs| 0.586 V, vov 0.172 V, 11.5 uA/um, gm/ID
* 9.55, against row l=0.13 vov=0.175 of docs/tables/gmid_pmos_tt.csv (gm/ID 9.44, ID/W
* 12.05 uA/um).  At that point stage 1 draws 69 uA: the widths follow as W = ID / (ID/W),
* 69 uA / 23.0 uA/um = 3 um NMOS and 69 uA / 11.5 uA/um = 6 um PMOS; stages 2, 3 and the
* output stage sit at the same densities (34.5, 47.3 and 68.2 uA; out at 0.777 V).
*   Cc: cap_cmim w=6u l=6u, about 55 fF, against about 15 fF of inverter input (with Miller):
*     about 85% of the CML swing reaches the gate.
*   Rf: rhigh w=0.5u l=15u, about 48 kohm: divided by the inverter gain it sets the high-pass
*     corner near 0.3 GHz, an order below 3.5 GHz, and it draws no DC current.  The same
*     resistor across stages 2 and 3 (Rf2p, Rf3p) is weak against their drive (a few kohm)
*     and costs little gain.
*   Stage 1: N w=3u / P w=6u ng=2, l=0.13u, into a stage 2 half its size (fanout 0.5):
*     a 1.5u/3u first stage left the slow corner's duty cycle at 0.44, this one at 0.45 with
*     full swing, and a five-stage chain of smaller devices failed at the slow corner.
*   Stage 2: N 1.5u / P 3u; stage 3: N 2u / P 4u; output: N 3u / P 6u ng=2 (drives the
*     first tspc_div2's clock, 9 um of gates or about 10 fF, and its wire), now a NAND2:
*     the clock's NMOS 3.5u ng=2 at the output over the en NMOS 24u ng=8 at vss (so wide
*     that the stack is nearly the clock device alone), the clock's PMOS 7u ng=2, and the en
*     PMOS 1u, which only holds out high once en is low (static) and so adds little drain to
*     out.  What the sizes must keep is the inverter's transfer curve: its DC point (with no
*     input the self-biased stages sit at their threshold, and where out settles decides the
*     DC state of the TSPC counter behind it) and its duty cycle and delay.  A first cut of
*     4u over 12u with a 7u PMOS (duty 0.499, delay 207.4 ps at slow) put out at 0.585 V at
*     DC against the inverter's 0.706 V (slow, the front end at DC): the oscillator chain's
*     counter then settled in another DC state (clk_ctl low), and the closed loop's and the
*     compare bench's decks with the logic found no operating point at slow
*     (docs/failures/cml2cmos-gated-stage-moved-the-dc-state.md).  These sizes put out at
*     0.695 / 0.729 / 0.779 V at DC at slow / tt / fast (the inverter 0.706 / 0.734 / 0.770)
*     and, in the chain runs of benches/blocks/div_tb.py (--only chain, 7.0 GHz),
*     a duty cycle into the first tspc_div2 of 0.507 and a stage delay of 205.7 ps at slow
*     against the inverter's 0.502 and 204.6 ps.  Cuts tried on the way (slow, duty and
*     delay): 6u over 6u NMOS with 6u and 6u PMOS, 0.450 and 217.6 ps (the en PMOS's drain
*     slowed out's rise); 4u over 12u with 6u and 1u, 0.482 and 208.9 ps; 3u over 12u with 6u
*     and 1u, 0.517 and 204.5 ps.  The chains' figures with this stage: docs/results/div.md,
*     section With the gated output stage.
*   P/N width 2 for a switching threshold near vdd/2: the .op's densities at 0.614 V,
*     23.0 / 11.5 uA/um, are in the ratio 2.0 (the table rows above, 19.6 / 12.05, 1.6).
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u.
* Estimated wiring parasitics (Cw_*): 2 fF on internal nodes (x4 too), 5 fF on out.
.subckt cml2cmos in_p in_n out en ib vdd vss
* stage 0, current-biased push-pull, on each side: the active side (a) from in_n, the dummy (d)
* from in_p; its PMOS's gate bias vq from a diode on two unit currents of ib
XC0a in_n g0a cap_cmim w=4u l=4u
XR0a g0a s0a vss rhigh w=0.5u l=15u b=0
XC0qa in_n q0a cap_cmim w=4u l=4u
XR0qa q0a vq vss rhigh w=0.5u l=15u b=0
XMn0a s0a g0a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMp0a s0a q0a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XC0d in_p g0d cap_cmim w=4u l=4u
XR0d g0d s0d vss rhigh w=0.5u l=15u b=0
XC0qd in_p q0d cap_cmim w=4u l=4u
XR0qd q0d vq vss rhigh w=0.5u l=15u b=0
XMn0d s0d g0d vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMp0d s0d q0d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMqu vq ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMqd vq vq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCqd vq vdd cap_cmim w=8u l=8u
* side p (the active side behind stage 0 a)
XCc_p s0a a1 cap_cmim w=6u l=6u
XRf_p a1 a2 vss rhigh w=0.5u l=15u b=0
XMn1p a2 a1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMp1p a2 a1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMn2p a3 a2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMp2p a3 a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XRf2p a2 a3 vss rhigh w=0.5u l=15u b=0
XMn3p a4 a3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMp3p a4 a3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRf3p a3 a4 vss rhigh w=0.5u l=15u b=0
* output stage: NAND2 of a4 and en
XMn4p out a4 x4 vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
XMn4e x4 en vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XMp4p out a4 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u
XMp4e out en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* side n: dummy first stage and second inverter behind stage 0 d (load matching)
XCc_n s0d b1 cap_cmim w=6u l=6u
XRf_n b1 b2 vss rhigh w=0.5u l=15u b=0
XMn1n b2 b1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMp1n b2 b1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMn2n b3 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMp2n b3 b2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XRf2n b2 b3 vss rhigh w=0.5u l=15u b=0
* estimated wiring parasitics
Cw_g0a g0a vss 2f
Cw_q0a q0a vss 2f
Cw_s0a s0a vss 2f
Cw_g0d g0d vss 2f
Cw_q0d q0d vss 2f
Cw_s0d s0d vss 2f
Cw_vq vq vss 2f
Cw_a1 a1 vss 2f
Cw_a2 a2 vss 2f
Cw_a3 a3 vss 2f
Cw_a4 a4 vss 2f
Cw_b1 b1 vss 2f
Cw_b2 b2 vss 2f
Cw_b3 b3 vss 2f
Cw_x4 x4 vss 2f
Cw_out out vss 5f
.ends cml2cmos
