* inj_dac: 6-bit binary-weighted injection tail DAC (current sink from tail to vss).
*
* Ports: g0 g1 g2 g3 g4 g5 en ibias tail vdd vss
*   g0..g5  injection code, CMOS levels, g0 = LSB
*   en      CMOS, high = injection on; low = every leg off, no current
*   ibias   NMOS gate-bias node from bias_cgm's ib_inj (unit nunit w=2u l=0.26u at 50 uA)
*   tail    the injection pair's common source
*
* Topology: bits 1..5 are legs of 2^(k-1) copies of the bias unit nunit (sg13_lv_nmos w=2u
* l=0.26u, m=1,2,4,8,16), 50 uA each at the reference gate voltage, so they are exact copies
* of bias_cgm's reference device. Bit 0 (LSB, 25 uA) is one device of the same length at
* w=1.08u: the drain current at the unit's gate voltage is linear in width with an offset of
* about 0.16 um (bias_tb, drain at 0.6 V: w=1.2u gave 28.3 uA against the unit's 50.1 uA),
* so half the unit's current needs w = 0.16u + (2u - 0.16u)/2 = 1.08u; a plain w=1u
* half-unit would carry about 23 uA (docs/failures/inj_dac-narrow-lsb.md). Code 32 = 0.8 mA
* (reset code), full scale 63 x 25 uA = 1.575 mA with the drains at 0.6 V (the reference
* diode's drain voltage is about 0.55 V). At the tail voltage that the injection pair
* leaves (0.2 to 0.35 V, falling with the code) the l=0.26u legs are near the edge of
* saturation and carry about 14 % less (bias_tb reports both).
* Measured (schematic, benches/blocks/bias_tb.py, tt / slow / fast, ibias from bias_cgm):
*   tail at 0.6 V: LSB 25.0 / 24.9 / 27.2 uA, code 32 0.801 / 0.796 / 0.871 mA, code 63
*   1.577 / 1.567 / 1.715 mA, INL under 0.02 LSB; tail at 0.3 V: code 32 0.689 / 0.683 /
*   0.751 mA, code 63 1.356 / 1.345 / 1.480 mA; en low (code 63) and code 0: under 0.1 uA.
* Gate switching rather than series switches: the legs' drains sit directly on tail (no
* switch drop in the 0.2 V of headroom the injection pair leaves at its crossing, see
* inj_pair). Each leg's gate line gk is connected to ibias by a pass NMOS MPk (w=0.5u
* l=0.13u, gate sk = gk AND en) and pulled to vss by MDk (w=0.5u l=0.13u, gate skb =
* NAND(gk, en)), so a leg that is off, or every leg while en is low, has Vgs = 0.
* The NAND2 and inverter per bit are sg13_lv devices (NMOS w=0.5u, PMOS w=1u, l=0.13u).
* The pass device carries no DC current (it only charges the leg gates: up to 32 x 1u x 0.26u
* for bit 5, settled in well under a nanosecond); the code changes between loop updates.
* Estimated wiring parasitics (Cw_*): 2 fF on each gate line and logic net, 10 fF on tail
* (the legs spread along the tail wire), stated estimates, not extracted.
* Junction areas: single-finger devices (m copies), 0.34u end diffusions, all four sides in
* the perimeter.
.subckt inj_dac g0 g1 g2 g3 g4 g5 en ibias tail vdd vss
* bit 0: 25 uA (one half-width device)
XNA0p sb0 g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB0p sb0 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA0n sb0 g0 na0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB0n na0 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV0p s0 sb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV0n s0 sb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP0 gl0 s0 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD0 gl0 sb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML0 tail gl0 vss vss sg13_lv_nmos w=1.08u l=0.26u ng=1 ad=0.3672p as=0.3672p pd=2.84u ps=2.84u
* bit 1: 50 uA (1 unit(s))
XNA1p sb1 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB1p sb1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA1n sb1 g1 na1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB1n na1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV1p s1 sb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV1n s1 sb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP1 gl1 s1 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD1 gl1 sb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML1 tail gl1 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bit 2: 100 uA (2 unit(s))
XNA2p sb2 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB2p sb2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA2n sb2 g2 na2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB2n na2 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV2p s2 sb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV2n s2 sb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 gl2 s2 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD2 gl2 sb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML2 tail gl2 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bit 3: 200 uA (4 unit(s))
XNA3p sb3 g3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB3p sb3 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA3n sb3 g3 na3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB3n na3 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV3p s3 sb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV3n s3 sb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 gl3 s3 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD3 gl3 sb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML3 tail gl3 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bit 4: 400 uA (8 unit(s))
XNA4p sb4 g4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB4p sb4 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA4n sb4 g4 na4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB4n na4 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV4p s4 sb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV4n s4 sb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP4 gl4 s4 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD4 gl4 sb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML4 tail gl4 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bit 5: 800 uA (16 unit(s))
XNA5p sb5 g5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB5p sb5 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA5n sb5 g5 na5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB5n na5 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV5p s5 sb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV5n s5 sb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP5 gl5 s5 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD5 gl5 sb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML5 tail gl5 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wiring parasitics (not extracted)
Cw_gl0 gl0 vss 2f
Cw_sb0 sb0 vss 2f
Cw_s0 s0 vss 2f
Cw_gl1 gl1 vss 2f
Cw_sb1 sb1 vss 2f
Cw_s1 s1 vss 2f
Cw_gl2 gl2 vss 2f
Cw_sb2 sb2 vss 2f
Cw_s2 s2 vss 2f
Cw_gl3 gl3 vss 2f
Cw_sb3 sb3 vss 2f
Cw_s3 s3 vss 2f
Cw_gl4 gl4 vss 2f
Cw_sb4 sb4 vss 2f
Cw_s4 s4 vss 2f
Cw_gl5 gl5 vss 2f
Cw_sb5 sb5 vss 2f
Cw_s5 s5 vss 2f
Cw_tail tail vss 10f
Cw_ibias ibias vss 5f
.ends inj_dac
