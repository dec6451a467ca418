* tail_dac: amplitude DAC for the oscillator tails (IHP SG13G2, sg13_lv devices)
*
* Ports: a0 a1 a2 a3 a4 a5 ibias icore icpl vdd vss
*   a0..a5 : amp_code, CMOS levels, a0 = LSB
*   ibias  : unit NMOS gate-bias voltage from bias_cgm ib_osc (its diode nunit w=2u l=0.26u
*            at 50 uA)
*   icore, icpl : gate-bias voltage outputs, each from its own diode-connected unit devices,
*            mirrored by qosc's core and coupling tails (unit copies w=2u l=0.26u)
*
* Topology:
*   MN0 (one unit copy on ibias) sinks 50 uA from the PMOS diode MP0 (10 PMOS units), which
*   sets the PMOS gate pref: every PMOS unit (w=1u l=1u) then carries 5 uA.  For the core side
*   and the coupling side alike, binary-weighted PMOS legs (1, 2, 4, 8, 16, 32 units; bit i
*   switched by a PMOS switch between vdd and the leg's source, gate driven by an inverter
*   from a_i) plus an always-on leg of 2 units add (code + 2) x 5 uA into a diode of 4 unit
*   NMOS devices (icore, icpl).  The reference diode and the always-on legs have the same
*   switch, held on (gate at vss), so that every leg sees the same source drop.  The current
*   per qosc tail unit is (code + 2) x 1.25 uA on both nodes, so the core/coupling ratio is
*   set by qosc's tail copies alone and holds at every code.  The always-on legs keep icore
*   and icpl defined (2.5 uA a unit) at code 0.
*
* Sizes and their reasons (from DC operating points on the kit models at the three corners;
* the sizing-table row will be cited when the project's table exists):
*   - MN0: one copy of the bias unit (w=2u l=0.26u), 50 uA by the project's bias convention.
*   - PMOS unit w=1u l=1u at 5 uA: |vgs| 0.68 V tt (0.73 slow, 0.62 fast), so a leg stays in
*     saturation with its drain at icore (about 0.55 V); the long channel keeps the 5 uA legs
*     matched and their output resistance high.
*   - Switches: PMOS w=1u l=0.13u, one per PMOS unit of its leg (m equal), source at vdd and
*     gate at 0 when on (full vgs, no body effect): a few mV of drop at 5 uA a unit.  A first
*     try with NMOS series switches between the legs and icore failed at slow: with the source
*     at icore the switch's body effect left it near threshold and starved the legs.
*   - Inverters: PMOS w=1u, NMOS w=0.5u, l=0.13u (static code lines; only the switch gates
*     to drive).
*   - Output diodes: 4 unit copies each (w=2u l=0.26u), the reference device of qosc's mirror.
*   - cap_cmim 10u x 10u (150 fF) on icore and icpl: filters code steps and the tails' 2f0
*     feed-through; 20u x 20u (0.6 pF) from pref to vdd.
*   - Junction areas from the finger layout (ng=1: 0.34u diffusion each side).
*   - Measured (schematic; benches/blocks/qosc_tb.py with qosc, real coil, cap_bank at
*     code 16 and clk_wire tanks, bias from a stand-in unit at 50 uA): DAC supply at code 40
*     0.461 / 0.434 / 0.494 mA (tt / slow / fast).  The tank swing target, 0.8 to 1.0 V peak
*     differential, lies at amp_code about 25 to 33 at tt, 47 to 61 at slow, 13 to 19 at
*     fast.  The reset code 40 (1.15 / 0.69 / 1.56 V) starts the oscillator in the wanted
*     mode from all eight initial conditions of benches/osc.py at every corner, within 7 ns.
*   - Cw_*: estimated wiring parasitics (5 fF on pref, icore, icpl; 1 fF on each leg and
*     inverter node).
*
.subckt tail_dac a0 a1 a2 a3 a4 a5 ibias icore icpl vdd vss
* ---- code inverters: ab_i = not a_i drives the PMOS switches of bit i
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
* ---- icore side: always-on leg, six switched binary legs, diode
XMWCON scon vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPCON icore pref scon vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWC0 sc0 ab0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC0 icore pref sc0 vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWC1 sc1 ab1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC1 icore pref sc1 vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWC2 sc2 ab2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC2 icore pref sc2 vdd sg13_lv_pmos w=1u l=1u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWC3 sc3 ab3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC3 icore pref sc3 vdd sg13_lv_pmos w=1u l=1u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWC4 sc4 ab4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC4 icore pref sc4 vdd sg13_lv_pmos w=1u l=1u ng=1 m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWC5 sc5 ab5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC5 icore pref sc5 vdd sg13_lv_pmos w=1u l=1u ng=1 m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDC icore icore vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCFC icore vss cap_cmim w=10u l=10u
* ---- icpl side: always-on leg, six switched binary legs, diode
XMWKON skon vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPKON icpl pref skon vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWK0 sk0 ab0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPK0 icpl pref sk0 vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWK1 sk1 ab1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPK1 icpl pref sk1 vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWK2 sk2 ab2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPK2 icpl pref sk2 vdd sg13_lv_pmos w=1u l=1u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWK3 sk3 ab3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPK3 icpl pref sk3 vdd sg13_lv_pmos w=1u l=1u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWK4 sk4 ab4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPK4 icpl pref sk4 vdd sg13_lv_pmos w=1u l=1u ng=1 m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMWK5 sk5 ab5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPK5 icpl pref sk5 vdd sg13_lv_pmos w=1u l=1u ng=1 m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDK icpl icpl vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCFK icpl vss cap_cmim w=10u l=10u
XCFP pref vdd cap_cmim w=20u l=20u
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
Cw_scon scon vss 1f
Cw_sc0 sc0 vss 1f
Cw_sc1 sc1 vss 1f
Cw_sc2 sc2 vss 1f
Cw_sc3 sc3 vss 1f
Cw_sc4 sc4 vss 1f
Cw_sc5 sc5 vss 1f
Cw_skon skon vss 1f
Cw_sk0 sk0 vss 1f
Cw_sk1 sk1 vss 1f
Cw_sk2 sk2 vss 1f
Cw_sk3 sk3 vss 1f
Cw_sk4 sk4 vss 1f
Cw_sk5 sk5 vss 1f
.ends tail_dac
