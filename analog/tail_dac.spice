* tail_dac: amplitude DAC for the oscillator tails (IHP SG13G2, sg13_lv devices)
*
* Ports: a0 a1 a2 a3 a4 a5 ibias icore icpl vdd vss
*   a0..a5 : amp_code, CMOS levels, a0 = LSB
*   ibias  : unit NMOS gate-bias voltage from bias_cgm ib_osc (its diode nunit w=2u l=0.26u
*            at 50 uA)
*   icore, icpl : gate-bias voltage outputs for qosc's core and coupling tails (unit copies
*            w=2u l=0.26u there); both are the node of one diode of 4 unit devices
*
* Topology (32 kit instances, 30 MOS and 2 cap_cmim; the first netlist held 48):
*   MN0 (one unit copy on ibias) sinks 50 uA from the PMOS diode MP0 (10 PMOS units), which
*   sets the PMOS gate pref: every PMOS unit (w=1u l=1u) then carries 5 uA.  One set of
*   binary-weighted PMOS legs (1, 2, 4, 8, 16, 32 units, one instance each with m = weight;
*   bit i switched by a PMOS switch between vdd and the leg's source, gate driven by an
*   inverter from a_i) plus an always-on leg of 2 units add (code + 2) x 5 uA into the output
*   diode MD (4 unit NMOS devices): (code + 2) x 1.25 uA per unit.  qosc's core and coupling
*   tails both want that same current per unit, so one leg per bit serves both: icpl is the
*   same net as icore, reached through the wire Rw_icpl (the first netlist repeated every
*   leg, switch and diode for icpl).  The core/coupling ratio is set by qosc's tail copies
*   alone (48:12) and holds at every code; the always-on leg keeps icore and icpl defined
*   (2.5 uA a unit) at code 0.  The reference diode and the always-on leg have the same
*   switch, held on (gate at vss), so that every leg sees the same source drop.
*   Switching a leg at its gate instead (pref or vdd onto the leg gate, 22 MOS in all) was
*   tried and dropped: a code step dumps the leg's gate charge onto pref and the DAC current
*   collapsed to a tenth for about 10 ns at 31 -> 32.
*
* Sizes and their reasons (from DC operating points on the kit models at the three corners).
* The tt figures and table rows below: a tt .op of the schematic (run tdac_op: tail_dac at
* amp_code 40, ibias from a diode-connected nunit fed with 50 uA, driving qosc with its coils
* to vdd); rows of docs/tables/gmid_nmos_tt.csv and gmid_pmos_tt.csv (W = 1 um, |VDS| = 0.6 V,
* bulk at source, L = 0.13 and 0.26 um only).
*   - MN0: one copy of the bias unit (w=2u l=0.26u), 50 uA by the project's bias convention.
*     The .op: vgs 0.550 V, vds 0.511 V, vov 0.207 V, 49.2 uA (24.6 uA/um, gm/ID 8.37); row
*     l=0.26 vov=0.2 of gmid_nmos_tt.csv, gm/ID 8.53, ID/W 23.0 uA/um: W = 49.2 uA /
*     23.0 uA/um = 2.1 um, the 2 um unit.
*   - PMOS unit w=1u l=1u at 5 uA: |vgs| 0.68 V tt (0.73 slow, 0.62 fast), so a leg stays in
*     saturation with its drain at icore (about 0.55 V); the long channel keeps the 5 uA legs
*     matched and their output resistance high.  The .op: |vgs| 0.679 V, vov 0.326 V,
*     4.91 uA a unit, gm/ID 5.82, i.e. 4.91 uA/um at L = 1 um.  L = 1 um is outside the
*     table; its nearest row, l=0.26 vov=0.35 of gmid_pmos_tt.csv (gm/ID 5.46, ID/W
*     19.3 uA/um), would give W = 5 uA / 19.3 uA/um = 0.26 um at L = 0.26 um.  The 1 um
*     length carries a quarter of that density at the same overdrive, so the width follows
*     from the .op's density: W = 4.91 uA / 4.91 uA/um = 1 um.
*   - Switches: PMOS w=1u l=0.13u, one per PMOS unit of its leg (m equal), source at vdd and
*     gate at 0 when on (full vgs, no body effect): a few mV of drop at 5 uA a unit.  A first
*     try with NMOS series switches between the legs and icore failed at slow: with the source
*     at icore the switch's body effect left it near threshold and starved the legs.  The
*     table gives ID/W only at |VDS| = 0.6 V (saturation); its last row, l=0.13 vov=0.5 of
*     gmid_pmos_tt.csv (|vgs| 0.92 V, gm/ID 3.65, ID/W 81.5 uA/um), shows the drive is some
*     16 times the 4.9 uA/um the switch carries.  The size is set by the drop instead: the
*     .op gives |vds| 9 mV at 4.9 uA a unit (1/gds 1.9 kohm a 1 um unit, |vgs| 1.2 V).
*   - Inverters: PMOS w=1u, NMOS w=0.5u, l=0.13u (static code lines; only the switch gates
*     to drive).  No DC current.  Drive from the tables' last rows (l=0.13 vov=0.5): PMOS
*     81.5 uA/um x 1 um against NMOS 176 uA/um x 0.5 um, about equal.
*   - Output diode: 4 unit copies (w=2u l=0.26u), the reference device of qosc's mirrors.
*     The .op: vgs = vds 0.553 V, vov 0.210 V, 206 uA (51.5 uA a unit, 25.8 uA/um, gm/ID
*     8.23); row l=0.26 vov=0.2 of gmid_nmos_tt.csv (gm/ID 8.53, ID/W 23.0 uA/um):
*     W = 51.5 uA / 23.0 uA/um = 2.2 um a unit, the 2 um unit.  (code + 2) x 5 uA = 210 uA
*     aimed at; 206 uA in the .op, 0.255 mA from vdd.
*   - cap_cmim 14u x 14u (about 0.3 pF, the two 150 fF of the first netlist in one) on
*     icore/icpl: filters code steps and the tails' 2f0 feed-through; 20u x 20u (0.6 pF)
*     from pref to vdd.
*   - Junction areas from the finger layout (ng=1: 0.34u diffusion each side).
*   - Measured (schematic; benches/blocks/dac_tail_tb.py, replica of qosc's 96 + 24 tail
*     units, bias from a stand-in unit at 50 uA): current per tail unit at code 40 48.0 /
*     44.7 / 52.1 uA (tt / slow / fast), equal to the first netlist's at codes 0 to 63; DAC
*     supply at code 40 0.255 / 0.240 / 0.274 mA.  Code step 31 -> 32: dip 10.5% and 1%
*     settling in 7.0 ns at tt.  With qosc, real coil, cap_bank at code 16 and clk_wire
*     tanks at code 40: 6.987 / 6.745 GHz and 1.157 / 0.697 V peak differential (tt / slow),
*     as with the first netlist.
*   - Cw_*, Rw_*: estimated wiring parasitics (5 fF on pref, icore and icpl; 1 fF on each
*     leg and inverter node; 2 ohm for the wire from the diode to the coupling tails' pin).
*
.subckt tail_dac a0 a1 a2 a3 a4 a5 ibias icore icpl vdd vss
* ---- code inverters: ab_i = not a_i drives the PMOS switch of bit i
XMIP0 ab0 a0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN0 ab0 a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP1 ab1 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN1 ab1 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP2 ab2 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN2 ab2 a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP3 ab3 a3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN3 ab3 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP4 ab4 a4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN4 ab4 a4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP5 ab5 a5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN5 ab5 a5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- reference: one unit copy on ibias into the PMOS diode (behind an always-on switch)
XMN0 pref ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMW0 sr vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP0 pref pref sr vdd sg13_lv_pmos w=1u l=1u ng=1 m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ---- always-on leg, six switched binary legs, output diode
XMWON son vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPON icore pref son vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWL0 s0 ab0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPL0 icore pref s0 vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWL1 s1 ab1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPL1 icore pref s1 vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWL2 s2 ab2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPL2 icore pref s2 vdd sg13_lv_pmos w=1u l=1u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWL3 s3 ab3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPL3 icore pref s3 vdd sg13_lv_pmos w=1u l=1u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWL4 s4 ab4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPL4 icore pref s4 vdd sg13_lv_pmos w=1u l=1u ng=1 m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWL5 s5 ab5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPL5 icore pref s5 vdd sg13_lv_pmos w=1u l=1u ng=1 m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD icore icore vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCF icore vss cap_cmim w=14u l=14u
XCFP pref vdd cap_cmim w=20u l=20u
Rw_icpl icore icpl 2
* ---- estimated wiring parasitics
Cw_pref pref vss 5f
Cw_icore icore vss 5f
Cw_icpl icpl vss 5f
Cw_sr sr vss 1f
Cw_ab0 ab0 vss 1f
Cw_ab1 ab1 vss 1f
Cw_ab2 ab2 vss 1f
Cw_ab3 ab3 vss 1f
Cw_ab4 ab4 vss 1f
Cw_ab5 ab5 vss 1f
Cw_son son vss 1f
Cw_s0 s0 vss 1f
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_s3 s3 vss 1f
Cw_s4 s4 vss 1f
Cw_s5 s5 vss 1f
.ends tail_dac
