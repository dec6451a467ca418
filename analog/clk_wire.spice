* clk_wire: one iresclk clock wire (I+, I-, Q+ or Q-) as an RC ladder with its four lane loads
*
* Ports: drv lane1 lane2 lane3 lane4 vss. drv is the tank end (x = 0); lane1..lane4 are the
* taps at x = 0.15, 0.45, 0.75 and 1.05 mm; vss is the substrate and the grounded shields.
* Globals used (set by the corner's header, not here): wire_r, wire_c.
*
* Geometry (the specification's wire): 1.2 mm of TopMetal2, 4 um drawn width, grounded
* TopMetal2 shields 4 um away on both sides, over field oxide on the substrate.
*
* Interconnect stack of the kit (IHP SG13G2), as used here:
*   TopMetal2 thickness t = 3.0 um, typical sheet resistance 11 mOhm/sq (kit process
*     specification, sheet resistance table, RSTM2: 7.5 / 11 / 14.5 mOhm/sq; the kit's
*     parasitic-extraction stack and Magic extraction rules use the same 11 mOhm/sq);
*   line width delta -0.14 um (process specification, DWTM2), so the electrical width is
*     w = 3.86 um and the gap to each shield s = 4.14 um;
*   bottom of TopMetal2 at h = 11.23 um above the substrate (kit KLayout 2.5D stack; the
*     LEF gives 11.16 um), all-oxide dielectric below it, er = 4.1 (the thin nitride layers
*     are ignored);
*   temperature coefficient of the TopMetal2 sheet resistance 3800 ppm/K (process
*     specification, TC1RSTM2).
*
* Resistance per mm:  R/mm = Rsh * 1000/w = 0.011 * 1000/3.86 = 2.85 Ohm/mm
*   -> 3.42 Ohm for the 1.2 mm wire at 27 C, times wire_r, times (1 + 3.8e-3*(T - 27)).
*   (Resistivity 11 mOhm/sq * 3 um = 3.3e-8 Ohm*m, skin depth at 7 GHz about 1.1 um
*   against t = 3 um: the 7 GHz resistance is somewhat higher than this DC value. The wire's
*   loss is small against the coil's, so the DC value is kept.)
*
* Capacitance per mm (Sakurai, closed-form line-to-ground and line-to-line capacitance of a
* line among neighbours, IEEE Trans. Electron Devices 1993), with e = e0*4.1 = 36.3 aF/um:
*   w/h = 0.344, t/h = 0.267, s/h = 0.369
*   Cg/e = 1.15*(w/h) + 2.80*(t/h)^0.222                        = 2.484 -> Cg = 90.2 fF/mm
*   Cc/e = [0.03*(w/h) + 0.83*(t/h) - 0.07*(t/h)^0.222]*(s/h)^-1.34 = 0.685 -> Cc = 24.9 fF/mm
*   C/mm = Cg + 2*Cc (both shields grounded)                    = 140 fF/mm
*   t/h and s/h lie a little below the formulas' fitted range (0.3 and 0.5). Cross-check
*   with the kit's Magic extraction rules for TopMetal2 (area 3.233 aF/um2, fringe
*   31.175 aF/um per edge, sidewall 227.323/(s + 1.893) aF/um): 12.5 area + 62.4 fringe
*   + 75.4 sidewall = 150 fF/mm, an upper bound since the shields take part of the fringe
*   to the substrate. Parallel plates alone give 12.5 + 52.6 = 65 fF/mm (lower bound).
*   Used: 140 fF/mm -> 168 fF for the wire, times wire_c.
*
* Lane loads: each lane tap carries its lane's input, 25 fF at tt, times wire_c. These are
*   not capacitors of this IP but an estimated load (the lanes' inputs), modelled as plain
*   capacitors Cw_lane1..4 = 25f*wire_c. Total per wire: 168 fF + 100 fF = 268 fF at tt.
*
* Ladder: 16 uniform pi sections of 75 um (at least 12 asked; the section boundaries fall on
*   the taps at sections 2, 6, 10, 14). Each section: series Rw = 0.214 Ohm*wire_r with
*   tc1 = 3.8e-3, and 10.5 fF*wire_c split half to each end node. The ladder's driving-point
*   admittance is Y = sC - s^2*Req*C^2 with Req = R/3*(1 - 1/(4*16^2)) for the bare wire
*   (-0.1 %); the lane loads at the quarter centres move Req by about +0.8 %.
*   All R and C elements here are estimated wiring parasitics (Rw_*, Cw_*).
*

.subckt clk_wire drv lane1 lane2 lane3 lane4 vss
.param r_per_mm=2.85
.param c_per_mm=140f
.param tc_tm2=3.8e-3
.param n_sec=16
.param len_mm=1.2
.param r_sec={r_per_mm*len_mm/n_sec*wire_r}
.param c_sec={c_per_mm*len_mm/n_sec*wire_c}
.param c_lane={25f*wire_c}
* series resistance of the 16 sections (estimated wiring parasitics)
Rw_1 drv x1 {r_sec} tc1={tc_tm2}
Rw_2 x1 lane1 {r_sec} tc1={tc_tm2}
Rw_3 lane1 x3 {r_sec} tc1={tc_tm2}
Rw_4 x3 x4 {r_sec} tc1={tc_tm2}
Rw_5 x4 x5 {r_sec} tc1={tc_tm2}
Rw_6 x5 lane2 {r_sec} tc1={tc_tm2}
Rw_7 lane2 x7 {r_sec} tc1={tc_tm2}
Rw_8 x7 x8 {r_sec} tc1={tc_tm2}
Rw_9 x8 x9 {r_sec} tc1={tc_tm2}
Rw_10 x9 lane3 {r_sec} tc1={tc_tm2}
Rw_11 lane3 x11 {r_sec} tc1={tc_tm2}
Rw_12 x11 x12 {r_sec} tc1={tc_tm2}
Rw_13 x12 x13 {r_sec} tc1={tc_tm2}
Rw_14 x13 lane4 {r_sec} tc1={tc_tm2}
Rw_15 lane4 x15 {r_sec} tc1={tc_tm2}
Rw_16 x15 far {r_sec} tc1={tc_tm2}
* shunt capacitance to substrate and shields at the section boundaries (estimated)
Cw_s0 drv vss {c_sec/2}
Cw_s1 x1 vss {c_sec}
Cw_s2 lane1 vss {c_sec}
Cw_s3 x3 vss {c_sec}
Cw_s4 x4 vss {c_sec}
Cw_s5 x5 vss {c_sec}
Cw_s6 lane2 vss {c_sec}
Cw_s7 x7 vss {c_sec}
Cw_s8 x8 vss {c_sec}
Cw_s9 x9 vss {c_sec}
Cw_s10 lane3 vss {c_sec}
Cw_s11 x11 vss {c_sec}
Cw_s12 x12 vss {c_sec}
Cw_s13 x13 vss {c_sec}
Cw_s14 lane4 vss {c_sec}
Cw_s15 x15 vss {c_sec}
Cw_s16 far vss {c_sec/2}
* lane inputs: estimated loads, 25 fF at tt times wire_c
Cw_lane1 lane1 vss {c_lane}
Cw_lane2 lane2 vss {c_lane}
Cw_lane3 lane3 vss {c_lane}
Cw_lane4 lane4 vss {c_lane}
.ends clk_wire
