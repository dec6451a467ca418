* cap_bank: 5-bit binary-weighted switched MIM capacitor bank of one iresclk tank (IHP SG13G2)
*
* Ports: p n d0 d1 d2 d3 d4 vdd vss. p, n: the tank nodes (common mode about vdd, about
* 0.45 V peak each side at 7 GHz). d0..d4: the bank code, CMOS levels (0 / vdd) from the
* logic, d4 the MSB. Code bit 1 switches its capacitors in (lower frequency).
*
* Topology (the usual differential switched-capacitor bank, one unit cell repeated):
*   Simulation form: the 2^k identical unit cells of bit k share all their nodes, so each
*   kind of device of a bit stands as ONE instance with m = its number of cells (one model
*   evaluation instead of 2^k; the drawn bank keeps the unit cells, which LVS merges back).
*   This file holds the devices, sizes and m that the drawn cell has (layout/cap_bank.py,
*   build/layout/cap_bank.gds), so that LVS matches it, and no wiring: the extraction of the
*   drawn cell (signoff/cap_bank.toml, parasitics "c") carries the wires. The drawn ring of
*   dummy cap_cmim units around the array (70 units) has each unit's plates shorted together
*   and tied to vss: LVS drops shorted devices, and they are not in this file.
*   p --Cu-- sa_k --[NMOS switch, gate d_k]-- sb_k --Cu-- n        for each unit of bit k
*   bit k has 2^k identical unit cells in parallel (1+2+4+8+16 = 31 cells), sharing sa_k/sb_k.
*   Unit cell: two cap_cmim Cu (top plate PLUS at p or n, bottom plate MINUS at the switch
*   node), one 3-finger sg13_lv_nmos switch, and at each switch node one bias slot.
*   Symmetry of the two sides: in the drawn cell everything of the p side of a unit (sa_k:
*   the switch's sa strips, the strap, the via stack and the slot) is turned 180 degrees
*   about the switch's centre to give the n side (sb_k), and the two MIMs, their Metal5
*   plates and the node lines are mirrored about the centre line. The switch has an odd finger count (3), so its diffusions run
*   sa | sb | sa | sb: each switch node has one end and one shared diffusion, the same
*   area and perimeter on both sides (a 2-finger switch put both end diffusions on sb_k
*   and made the p side 12.5 fF lighter than the n side at code 0; docs/failures).
*   Every other device and wire of a cell comes in an a/b pair of equal size. Worst
*   |Cp - Cn| over the 32 codes at 7 GHz (side capacitances to ground from the two-port
*   admittance matrix, benches/blocks/bank_sweep.py): below 0.1 aF at tt, slow and fast
*   (the schematic is symmetric by construction). In the drawn cell the code lines' vias
*   sit on the sa side of each switch (the first drawing's extraction: 0.47 fF at code 0
*   at tt; not measured again on the present floorplan).
*   Bias of the switch nodes, one slot per bit: a pull-down sg13_lv_nmos (gate d_k, to vss)
*   and a pull-up sg13_lv_pmos (gate d_k, to vdd) on each of sa_k, sb_k. d_k = 1: switch on,
*   switch nodes held at vss (Vgs = vdd, lowest Ron); d_k = 0: switch off, switch nodes held
*   at vdd, so the swing at the switch node (about 0.3 V peak) never turns the switch on
*   (Vgs <= -0.9 V) and the drain junctions stay reverse biased.
*   The other 2^k - 1 cells of bit k carry in that slot an off sg13_lv_nmos (gate, source,
*   bulk at vss; XMx*) whose junction and overlap capacitance equals the bias slot's load
*   (0.7 fF), so that every cell has the same off capacitance and the bits weigh exactly
*   1:2:4:8:16 (see the note on the bank's weighting in docs/failures).
*
* Sizes and why (figures from the schematic at tt, AC runs at 7 GHz, benches/blocks/bank_sweep.py
* unless another run is named):
*   Unit MIM Cu = cap_cmim w = l = 2.33 um: 1.5 fF/um2 * 5.43 um2 + 40 aF/um * 9.32 um
*     = 8.5 fF. First sized at 2.53 um (10.0 fF) so that the 32 codes of the passive tank
*     (coil, this bank, a clk_wire on each side, 90 fF per side of oscillator load) spanned
*     6.50 to 7.68 GHz at tt; the unit became 2.33 um when the coil was re-centred, so that
*     the transistor oscillator's codes cover the band with codes to spare at every corner
*     (benches/bank.py). With the 2.33 um unit and the 3-finger switch the passive tank spans
*     6.61 to 7.63 GHz at tt, 6.33 to 7.36 at slow, 6.91 to 7.91 at fast; the transistor
*     oscillator's codes span 6.54 to 7.48 GHz at tt (docs/results/bank.md). Bank C
*     (differential, at 7 GHz): 53.9 fF at code 0, 134.4 fF at code 31, 2.60 fF a code step
*     at tt (slow 56.6 to 147.0 fF, fast 51.1 to 121.8 fF); steps within 0.9 % of their mean
*     at tt (1.8 % slow, 0.2 % fast). (`python3 benches/blocks/bank_sweep.py` at each corner,
*     2026-12-19, circuit of commit 5a430c1; schematic.)
*   Switch: sg13_lv_nmos w = 6.7 um (3 fingers of 2.233 um), l = 0.13 um per cell. AC run of
*     a 4 um, 2-finger device at tt, Vgs = 1.2 V, Vds = 0: Ron = 165 ohm, i.e. 660 ohm*um,
*     so 98 ohm per cell; Ron*Cu = 0.83 ps (1.0 ps with the first 10 fF unit), an on-state
*     branch Q of 2/(w*Ron*Cu) = 55 at 7 GHz (bank Q at code 31: 55.6 with the 2.33 um unit
*     and 3 fingers; coil Q: 10, so the switches cost the tank about 5 % at full code). Off state: about 0.59 fF/um of drain capacitance (same run), 4 fF per
*     switch node; with the first Cu of 10 fF a cell gave C_on/C_off = 2.6 differentially
*     (not measured again with 8.5 fF; the whole bank's differential C now rises 2.49 times
*     from code 0 to code 31).
*     Wider switches would raise the on Q but lower the tuning ratio and raise the
*     fixed capacitance.
*     Table: the switch works at VDS = 0 with vgs = vdd (vov 0.76 V at tt), outside
*     docs/tables/gmid_nmos_tt.csv, which gives ID/W at |VDS| = 0.6 V (saturation) up to
*     vov 0.5 V; its last row, l=0.13 vov=0.5 (gm/ID 3.74, ID/W 176 uA/um), is a drive
*     figure, not a resistance.  The width is set by Ron against Cu (above); a tt .op of
*     the schematic (run bank_op31: code 31, p and n at vdd, d_k at vdd through 1 kohm)
*     gives 1/gds = 95.1 ohm per 6.7 um cell at VDS = 0 (637 ohm*um; the AC run: 98 ohm)
*     with 2 fingers, 97.8 ohm with the 3 fingers of 2.233 um (the same .op, run bank_ron).
*     Three fingers rather than one keep each finger's gate resistance low (docs/failures,
*     the note on wide single-finger gates); three rather than five keep the gate-side
*     diffusion perimeter (the off-state capacitance) low.
*   Pull devices: w = 0.15 um (kit minimum), l = 1.0 um. At 7 GHz a pull device that is on
*     behaves as a distributed RC line whose admittance depends on its width, not its
*     length; the minimum width gives the least loss. One slot per bit (not per cell):
*     a slot per cell cut the bank's all-off Q from 170 to 18. Settling of a bit's
*     switch nodes after a code change: about 70 kohm * 0.3 pF, some 20 ns for bit 4.
*     L = 1 um is outside docs/tables (L = 0.13 and 0.26 um only) and the devices carry no
*     DC current: their size is set by loss, not a table row.  tt .op of the schematic:
*     an on pull-down 1/gds = 20.7 kohm (run bank_op31), an on pull-up 67.2 kohm (run
*     bank_op0, code 0), both at VDS = 0.
*   Dummy NMOS in the other cells' slot: w = 1.1 um, l = 0.13 um, off: sized in the same
*     AC runs so that each bit's capacitance step is 2^k units within 0.2 %.  Always off
*     (vgs = 0), so set by its junction and overlap capacitance, not by a table row.
*   Junction areas (ad/as/pd/ps) are not given: the kit's model computes them from w and ng
*     with end diffusions of 0.34 um and shared ones of 0.38 um, the lengths that the drawn
*     switch and dummy have (the switch's fingers are drawn 2.235 um wide, the 5 nm grid's
*     nearest to 2.233: each side (0.34 + 0.38) * 2.235 um = 1.609 um2 drawn against the
*     formula's 1.608). The pull devices' contact ends are drawn 0.30 um wide (a contact
*     needs that much Activ) and 0.37 um long, more than the formula's 0.15 * 0.34 um2; the
*     extraction carries what is drawn.
*
* Wiring: none in this file (the estimated wire loads Cw_* it carried while the bank was not
*   drawn are gone). The bank C and Q figures above were measured with those estimates
*   (5 fF on p and n, 0.5 fF a cell on each switch node, 2 fF + 0.5 fF a cell on each code
*   line). This schematic without them (benches/blocks/bank_sweep.py, tt): 48.4 fF at code 0,
*   131.9 fF at code 31, 2.70 fF a step, steps within 0.9 % of their mean; Q 139 / 60 / 54.6
*   at codes 0 / 16 / 31. The extraction of the drawn cell (signoff's bench
*   benches/bank_cap.sp on build/extracted/cap_bank.spice, row bank_dnl) at tt: 64.3 fF at
*   code 0, 142.9 fF at code 31, 2.54 fF a step, the largest step 0.19 of the mean from the
*   mean (slow 67.4 to 155.5 fF, 0.18; fast 61.2 to 130.3 fF, 0.21); Q not measured on this
*   floorplan. The drawings before it are in docs/results/bank_layout.md (the first, a Metal4
*   line the bank's whole height for each switch node, gave 75.7 / 142.9 fF and 2.17 fF a
*   step). Of the extracted wiring the largest parts are the switch nodes' to vss (bit 4:
*   14.9 fF a side, about 0.93 fF a cell: the Metal5 plates, the node lines and their tabs),
*   p and n to vss (5.7 fF each, mostly TopMetal1's fringe to the substrate along the column;
*   a quarter of it counts in the bank's C), p to n (2.5 fF, in full), p to sa4 (5.4 fF, in
*   parallel with the units), d4 to sb4 (4.4 fF) and sa4 to sb4 (2.6 fF). The coil was
*   re-centred for this bank (analog/coil.spice).
*
* Q of the bank (differential, 7 GHz, tt): 167 at code 0, 63 at code 16, 55.6 at code 31
* (slow 257 / 46 / 37, fast 122 / 74 / 73), with the 2.33 um unit (same runs; with the first
* 2.53 um unit: 157 / 54 / 47.2 at tt, and the 2-finger switch gave 170 / 56 / 48.5).
*
.subckt cap_bank p n d0 d1 d2 d3 d4 vdd vss
* bit 0: 1 unit cell(s)
XCp0 p sa0 cap_cmim w=2.33u l=2.33u
XCn0 n sb0 cap_cmim w=2.33u l=2.33u
XMs0 sa0 d0 sb0 vss sg13_lv_nmos w=6.7u l=0.13u ng=3
XMd0a sa0 d0 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu0a sa0 d0 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
XMd0b sb0 d0 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu0b sb0 d0 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
* bit 1: 2 unit cell(s)
XCp1 p sa1 cap_cmim w=2.33u l=2.33u m=2
XCn1 n sb1 cap_cmim w=2.33u l=2.33u m=2
XMs1 sa1 d1 sb1 vss sg13_lv_nmos w=6.7u l=0.13u ng=3 m=2
XMx1a sa1 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1
XMx1b sb1 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1
XMd1a sa1 d1 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu1a sa1 d1 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
XMd1b sb1 d1 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu1b sb1 d1 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
* bit 2: 4 unit cell(s)
XCp2 p sa2 cap_cmim w=2.33u l=2.33u m=4
XCn2 n sb2 cap_cmim w=2.33u l=2.33u m=4
XMs2 sa2 d2 sb2 vss sg13_lv_nmos w=6.7u l=0.13u ng=3 m=4
XMx2a sa2 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=3
XMx2b sb2 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=3
XMd2a sa2 d2 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu2a sa2 d2 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
XMd2b sb2 d2 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu2b sb2 d2 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
* bit 3: 8 unit cell(s)
XCp3 p sa3 cap_cmim w=2.33u l=2.33u m=8
XCn3 n sb3 cap_cmim w=2.33u l=2.33u m=8
XMs3 sa3 d3 sb3 vss sg13_lv_nmos w=6.7u l=0.13u ng=3 m=8
XMx3a sa3 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=7
XMx3b sb3 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=7
XMd3a sa3 d3 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu3a sa3 d3 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
XMd3b sb3 d3 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu3b sb3 d3 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
* bit 4: 16 unit cell(s)
XCp4 p sa4 cap_cmim w=2.33u l=2.33u m=16
XCn4 n sb4 cap_cmim w=2.33u l=2.33u m=16
XMs4 sa4 d4 sb4 vss sg13_lv_nmos w=6.7u l=0.13u ng=3 m=16
XMx4a sa4 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=15
XMx4b sb4 vss vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=15
XMd4a sa4 d4 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu4a sa4 d4 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
XMd4b sb4 d4 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1
XMu4b sb4 d4 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
.ends cap_bank
