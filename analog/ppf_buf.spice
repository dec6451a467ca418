* ppf_buf: CML buffer with a two-way input, between the incoming clock and one injection pair.
*
* Ports: in_p in_n alt_p alt_n out_p out_n in_off alt_off en ibias vdd vss
*   in_p/in_n    one phase of ref_ppf (I or Q), about 0.2 V peak differential at 7 GHz
*   alt_p/alt_n  the incoming clock at the pins (ref_p/ref_n) for the I buffer; vss for the Q
*                buffer, whose alt side is never on
*   out_p/out_n  to the injection pair's clock inputs (inj_pair ref_p/ref_n, AC-coupled there);
*                non-inverting from the side that is on
*   in_off       CMOS, high = the in pair off (its gate bias at vss)
*   alt_off      CMOS, high = the alt pair off (its gate bias at vss and its two gates shorted)
*   en           CMOS, high = the buffer on; low = its tail switch open: no current, the
*                outputs at vdd, (almost) no clock at the injection pair it drives (the I
*                buffer's en is inj_en, the Q buffer's qen: analog/iresclk_top.spice)
*   ibias        NMOS gate-bias voltage node (bias_cgm ib_cml; unit w=2u l=0.26u = 50 uA)
*   vdd, vss     supply and ground
*
* Why a two-way input: the injection pairs need about the swing that the pins gave the I pair
* before the split (0.45 V peak differential at its gates, tt); the split passes about a
* third of that (the 50 ohm source and its 3 dB), and no buffer of sensible power gives the
* gain back at 7 GHz into an injection pair's input (50 units of tail gave 0.31 V at the gates,
* 0.93 mA of injected first harmonic against 1.07 mA from the pins).  So the I buffer takes
* the pins' clock itself in the base mode (alt on, in off: the pair switches fully, 1.09 mA
* injected at code 32, tt), and the split's I phase in the quadrature-injection mode (in on,
* alt off); the Q buffer takes the split's Q phase in the mode and is off in the base mode.
* The I pair keeps one drive path, through this buffer, in both modes: no switch in series
* with the 7 GHz clock.
*
* Topology: two NMOS pairs (in: MB1/MB2, alt: MA1/MA2) on one mirrored tail MT and one pair of
* rppd loads (a CML 2:1 multiplexer); each pair's gates AC-coupled (cap_cmim) and biased
* through rhigh from its own bias line vbb / vba, which a small inverter supplied from vb
* (an rhigh divider at 0.875 vdd, 1.05 V at tt, decoupled by cap_cmim) sets to vb (on) or to
* vss (off).  An off pair's gates sit at vss: the tail's current all goes through the other.
* While the alt pair is off, MSA shorts its two gates, so that the pins' clock, still on its
* coupling capacitors, reaches the output only through the off devices' common-mode overlap
* (without the short: about a tenth of the in signal, several degrees of I against Q).
* Both buffers are identical, so that the split sees equal loads on I and Q (its quadrature is
* exact only for equal loads) and both pairs get the same delay.
* Off while its injection pair is gated (en low, inj_en in the top): the tail switch MTS, in
* series with the tail's drain, opens, so that a gated pair's gates see no clock through its
* buffer (before, the buffer ran through band search and the gated pair's own short switch
* had to hold the clock off its gates: 64 um of junctions on them, 0.70 of the swing at the
* gate; now 8 um, analog/inj_pair.spice).  The pairs' gate bias does not follow en: in_off and
* alt_off select the mode alone (static), so that turning on moves no bias through rhigh.
* Tried first: en folded into the off lines (kit nand2 in the top: in_off = NAND(inj_en,
* qinj), alt_off = NAND(inj_en, qinjb)), which turned the buffer off the same way; its
* turn-on took some 10 ns: the alt gates' bias moves from vss to vb through Rg against their
* 300 fF couplings (about 1.5 ns), and vb, 0.3 pF behind the 7 kohm divider, shares its
* charge with those couplings and recovers in some 6 ns: 8 to 10 ns after inj_en rose the
* buffer still drew 0.41 / 0.15 / 1.37 mA (tt / slow / fast) of the 2.15 / 1.98 / 2.43 mA it
* draws on (`python3 benches/blocks/inj_tb.py --turnon` at 78bb7a8, that version).
*
* Sizes and their reasons (design sweeps of the injection path, tt; benches/blocks/ppf_tb.py
* gives the figures at every corner):
*   Tail 50 units (2.5 mA nominal; 2.2 mA at its drain voltage): the in path's gain at 7 GHz is
*     about gm / (w Cout), Cout the drains, the loads and the injection pair's input (some
*     60 fF); 34 units gave 1.5, 50 units 2.1.
*   Pairs w=24u l=0.13u ng=12: 1.1 mA a side, about 45 uA/um; 32 um gave the same gain at a
*     larger input load.
*   Loads rppd w=2u l=3.6u, about 0.5 kohm: the output pole near w (gain 2 needs R C near
*     1.3 / w); 0.25 kohm gave 1.5.
*   in coupling cap_cmim 12u x 12u (about 220 fF) against the gate's 40 to 60 fF: 0.8 of the
*     split's swing.
*   alt coupling cap_cmim 14u x 14u (about 300 fF): the base mode's drive: 8u gave 0.96 mA of
*     injected first harmonic, 12u 1.06, 14u 1.09 (1.07 from the pins directly); 16u 1.10 but
*     a heavier load on the pins in the mode, where the shorted alt side puts its two
*     capacitors in series across them.
*   MSA w=40u l=0.13u ng=20: I against Q at the pairs' gates in the mode, 0.68 deg with 24u,
*     0.51 deg with 40u, 0.39 deg with 48u (the short's junctions load the alt gates in the base
*     mode: 48u cost 3 % of its drive).
*   Rg rhigh w=0.5u l=1.5u (about 5 kohm): high-pass near 130 MHz, settles within 2 ns (a
*     mode change only: en moves no gate bias).
*   MTS w=96u l=0.13u ng=48: in triode at the tail's drain while on, about 16 ohm (32 mV at
*     slow, 2.0 mA); against the buffer without it, the tail current 1.956 / 2.124 / 2.403 mA
*     against 2.023 / 2.163 / 2.438 (slow / tt / fast, an .op of inj_tb's buffer deck at code
*     32, en high): the tail unit sits near its saturation edge at slow (Vds 0.218 V with the
*     switch, vdss 0.255 V), so a smaller switch costs current there.  Its gate from en through
*     two inverters (1u / 0.5u, then 4u / 2u) on vdd, so that en loads the logic's line with a
*     small inverter only.
*   Divider rhigh l=2u over l=14u (about 7 and 50 kohm), 22 uA; Cb cap_cmim 14u x 14u.
*   Bias-line inverters PMOS 1u / NMOS 0.5u, l=0.13u: they carry no DC current (the gates
*     draw none); the PMOS's source is vb and its bulk vdd.
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u (MTS ng=48: drain on
*   the tail, 24 shared; source 2 ends + 23 shared).
* Estimated wiring parasitics (Cw_*): 2 fF on gates, vb and enb, 3 fF on tail, the tail
*   unit's drain td and the switch's gate ten, 5 fF on outputs.
* Measured (schematic with the drawn bank extracted, commit c665453, `python3
* benches/blocks/inj_tb.py --turnon`: the top's base-mode path from the pins, bias_cgm, the
* I pair with inj_dac at code 32 and its drains held at vdd, inj_en a 50 ps step at 1 ns;
* tt / slow / fast):
*   supply current of the I buffer, off (en low): 0.023 / 0.022 / 0.027 mA (the vb divider);
*     on: 2.153 / 1.980 / 2.432 mA; the Q buffer in the base mode 0.023 / 0.022 / 0.027 mA in
*     both states (before this version the I buffer drew its 2.2 mA through band search too);
*   after inj_en rises: the buffer's current within 5 % in 0.29 / 0.43 / 2.14 ns, its output's
*     first harmonic within 5 % in 2.29 / 2.43 / 2.00 ns (it overshoots by some 8 % at once
*     and settles with the injection pair's input as the pair's gates take their bias), well
*     within a comparison cycle (4.57 ns); the injected first harmonic within 5 % in 4.86 /
*     7.43 / 3.71 ns, set by inj_dac's own turn-on (its mean within 5 % in 5.43 / 8.14 / 4.14
*     ns; with this buffer held on through band search, `--turnon --buffer-on`, 5.57 / 8.00 /
*     4.29 ns for the injected harmonic: the buffer's gating costs the turn-on nothing);
*   the shared CML bias ib_cml moves up by 20.0 / 16.9 / 23.5 mV at the turn-on (the tail
*     unit's channel and drain charge as its drain leaves vss) and returns with some 3 ns: the
*     chains' tails on ib_cml run some 10 % stronger for a few ns after inj_en rises (in the
*     top more gates share the line than in this deck; not measured there).
.subckt ppf_buf in_p in_n alt_p alt_n out_p out_n in_off alt_off en ibias vdd vss
* gate bias
XR1 vdd vb vss rhigh w=0.5u l=2u b=0
XR2 vb vss vss rhigh w=0.5u l=14u b=0
XCb vb vss cap_cmim w=14u l=14u
* in pair: coupling, gate bias switched by in_off
XCbp in_p gb_p cap_cmim w=12u l=12u
XCbn in_n gb_n cap_cmim w=12u l=12u
XRbp gb_p vbb vss rhigh w=0.5u l=1.5u b=0
XRbn gb_n vbb vss rhigh w=0.5u l=1.5u b=0
XIbp vbb in_off vb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIbn vbb in_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMB1 out_n gb_p tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.24p pd=28.56u ps=32.84u
XMB2 out_p gb_n tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.24p pd=28.56u ps=32.84u
* alt pair: coupling, gate bias switched by alt_off, gates shorted while off
XCap alt_p ga_p cap_cmim w=14u l=14u
XCan alt_n ga_n cap_cmim w=14u l=14u
XRap ga_p vba vss rhigh w=0.5u l=1.5u b=0
XRan ga_n vba vss rhigh w=0.5u l=1.5u b=0
XIap vba alt_off vb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIan vba alt_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSA ga_p alt_off ga_n vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=7.6p as=8.2p pd=47.6u ps=51.0u
XMA1 out_n ga_p tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.24p pd=28.56u ps=32.84u
XMA2 out_p ga_n tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.24p pd=28.56u ps=32.84u
* loads and tail
XRL_p vdd out_p vss rppd w=2u l=3.6u b=0
XRL_n vdd out_n vss rppd w=2u l=3.6u b=0
XMT td ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=50 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tail switch: closed while en is high, its gate driven by two inverters from en
XMTS tail ten td vss sg13_lv_nmos w=96u l=0.13u ng=48 ad=18.24p as=18.84p pd=114.24u ps=118.84u
XIep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XItp ten enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XItn ten enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wiring parasitics (not extracted)
Cw_gbp gb_p vss 2f
Cw_gbn gb_n vss 2f
Cw_gap ga_p vss 2f
Cw_gan ga_n vss 2f
Cw_vbb vbb vss 2f
Cw_vba vba vss 2f
Cw_tail tail vss 3f
Cw_td td vss 3f
Cw_ten ten vss 3f
Cw_enb enb vss 2f
Cw_vb vb vss 2f
Cw_op out_p vss 5f
Cw_on out_n vss 5f
.ends ppf_buf
