* coil: centre-tapped tank coil of one iresclk tank, as a pi model (IHP SG13G2, TopMetal2)
*
* Ports: p n ct vss. p and n are the tank nodes, ct is the centre tap (tied to vdd by the
* level above), vss is the substrate under the coil.
*
* The kit has no simulation model for a drawn inductor, so the coil is a pi model of
* plain elements (estimated parasitics, allowed for a coil): it stays outside any drawn cell.
*
* Topology
*   p --Lw_p--Rw_p-- ct --Rw_n--Lw_n-- n      two halves, each a series L and R
*   Kw_pn couples the halves (k_coil): a symmetric centre-tapped coil on one metal
*   has its two halves interleaved, so the differential inductance is
*       L_diff = 2*L_half*(1 + k_coil),  L_half = l_coil_diff / (2*(1 + k_coil)).
*   k_coil = 0.5 is an estimate for a two-turn symmetric coil; it sets only the
*   common-mode inductance (L_half*(1 - k_coil)/2 at ct), not L_diff, which is the parameter.
*   Cw_p, Cw_n, Cw_ct: estimated shunt capacitance of the coil's own TopMetal2 trace to the
*   substrate, 25 fF at p and at n and 20 fF at ct. Estimate: a 2 nH two-turn coil of 8 um
*   TopMetal2 is about 800 um of trace, 6400 um2 at 3.24 aF/um2 (SiO2, er = 4.1, 11.2 um
*   above the substrate, see clk_wire) plus 2 x 800 um of edge fringe at about 31 aF/um,
*   about 70 fF in all, split p / n / ct.
*
* Inductance: l_coil_diff is a global parameter so that the oscillator can be centred.
*   Its default follows from the tank capacitance at mid bank code (code 16):
*   f = 1/(2*pi*sqrt(l_coil_diff*C_diff)), C_diff = C_side/2 + C_bank(16), with per side
*   the wire and its four lanes, about 90 fF of oscillator core, coupling pair, injection
*   pair, buffers and peak detector, this coil's 25 fF, and the bank of cap_bank.
*   The value below (started from 2.0 nH) puts code 16 of the passive tank at 7.00 GHz at tt
*   (phase zero of the tank impedance, benches/blocks/bank_sweep.py, schematic): the tank's
*   differential capacitance is then about 304 fF at mid code. It is an estimate to be
*   re-centred on the oscillator when its real load replaces the 90 fF.
*   Re-centred on the loaded transistor tank (qosc, tail_dac, bias_cgm, the injection pair
*   and its dummy, the peak detectors and buffers, the bank with its 2.33 um unit): the
*   quadrature bench's free-running runs (benches/quadrature.py --free-only, schematic) gave,
*   at 1.742 nH, the slow corner's code 0 at 7.242 GHz and the fast corner's code 31 at
*   6.834 GHz (band-edge margins 92 and 16 MHz); l_coil_diff = 1.761 nH balances them.  With
*   it, at the amplitude codes the loop settles to (tt 28, slow 55, fast 15): slow code 0 at
*   7.190 GHz and code 1 at 7.155 GHz, fast code 31 at 6.796 GHz and code 30 at 6.820 GHz,
*   two codes beyond each band edge; the code nearest 7.0 GHz is 14 / 5 / 23 at tt / slow /
*   fast (6.9953, 7.0134 and 6.9961 GHz).
*   Re-centred for the drawn bank (layout/cap_bank.py; its capacitance-only extraction,
*   which every bench of the IP simulates): an earlier drawing (763802f), 64.8 fF of
*   differential capacitance at code 0 and 2.47 fF a step at tt against the schematic's
*   53.9 and 2.60 with its wire estimates, put the slow corner's code 0 at 7.078 GHz in the bank bench (benches/bank.py,
*   transistors), under the band's top of 7.15, and the fast corner's code 31 at 6.729 GHz
*   (`signoff sim signoff/iresclk.toml bank` at slow and fast, 2026-12-19, with 1.761 nH,
*   the bench and circuits that commit b94eaa1 records). Both edges scale as 1/sqrt(L);
*   the geometric mean of their ratios to the band's edges, sqrt((7.15/7.078) * (6.85/6.729))
*   = 1.0141, gives l_coil_diff = 1.761 nH / 1.0141^2 = 1.7125 nH, which splits the margin
*   equally. With the drawn bank as it stands (64.3 fF at code 0, 2.54 fF a step at tt,
*   docs/results/bank_layout.md) and 1.7125 nH: slow code 0 at 7.184 GHz, fast code 31 at
*   6.808 GHz, one and three codes beyond the band's edges; the code nearest 7.0 GHz 13 / 5 /
*   23 at tt / slow / fast (`signoff sim signoff/iresclk.toml bank`, the bench and circuits
*   that commit f6cac44 records). L_half = 0.571 nH (R_half from
*   the Q formula below).
*
* Loss: Q = 10 at 7.0 GHz, differential (Im(Z)/Re(Z) from p to n with ct at AC ground),
*   as the specification's coil row asks. With X = w0*l_coil_diff and the shunt
*   capacitance seen differentially Cd = Cw_p*Cw_n/(Cw_p+Cw_n), the impedance p-n is
*   (2R + jX) in parallel with Cd, for which
*       Q = (X - w0*Cd*(X^2 + 4R^2)) / (2R)
*   so the half-coil series resistance that gives Q = q_coil is the positive root of
*       4*w0*Cd*R^2 + 2*q_coil*R - X*(1 - w0*Cd*X) = 0      (r_half below).
*   Without the shunt capacitance this reduces to 2R = w0*L_diff/Q.
*
* Temperature: the series resistance is TopMetal2 (a thick low-resistivity top metal). The kit's process
*   specification (SG13G2 Process Specification, section on sheet resistances, TopMetal2
*   sheet resistance temperature coefficient TC1RSTM2) gives 3800 ppm/K, so
*   R(T) = R27*(1 + 3.8e-3*(T - 27)) with T the simulator temperature (R element tc1,
*   nominal temperature 27 C). L and the shunt capacitance are taken as temperature-flat.
*
.param l_coil_diff=1.7125n

.subckt coil p n ct vss
.param k_coil=0.5
.param q_coil=10
.param f_q=7.0e9
.param c_shunt=25f
.param l_half={l_coil_diff/(2*(1+k_coil))}
.param w_q={2*3.14159265358979*f_q}
.param x_q={w_q*l_coil_diff}
.param cd_q={c_shunt/2}
.param r_half={(-2*q_coil + sqrt(4*q_coil*q_coil + 16*w_q*cd_q*x_q*(1 - w_q*cd_q*x_q)))/(8*w_q*cd_q)}
Lw_p p xp {l_half}
Rw_p xp ct {r_half} tc1=3.8e-3
Rw_n ct xn {r_half} tc1=3.8e-3
Lw_n xn n {l_half}
Kw_pn Lw_p Lw_n {k_coil}
* estimated wiring parasitics of the coil trace to the substrate
Cw_p p vss {c_shunt}
Cw_n n vss {c_shunt}
Cw_ct ct vss 20f
.ends coil
