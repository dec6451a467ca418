* tspc_div2: TSPC divide-by-2 (true single-phase clock flop, positive edge, output fed back).
*
* Ports: clk out outb vdd vss
*
* Topology: nine-transistor Yuan-Svensson TSPC flip-flop.
*   Stage 1 (P-type C2MOS, transparent while clk is low): x = not d.
*   Stage 2 (precharged high while clk is low, evaluates on clk high): y = not x.
*   Stage 3 (evaluates on clk high): q = not y, so q = not d at each rising edge of clk.
*   d is tied to q, so q toggles on every rising clock edge: divide by 2.
*   Two output inverters: outb = not q, out = not outb (out drives the next stage's clk).
*
* Sizes and reasons.  Table: docs/tables/delay_tspc_<corner>.csv, the same nine-transistor
* flop as a divide-by-2 with one width for every nmos (wn) and every pmos (wp), L = 0.13 um.
* Row wn=1 wp=2: tcq 90.6 / 53.7 ps (rise / fall) and 43.3 uA at 2 GHz, fmax_div2 5 GHz at
* tt (delay_tspc_tt.csv), 4 GHz at slow (first fail 5 GHz, delay_tspc_slow.csv), 8 GHz at
* fast (delay_tspc_fast.csv).  Row wn=2 wp=4: 79.1 / 45.0 ps, 75.5 uA, fmax_div2 6 / 4 /
* 8 GHz.  This cell's nmos (1 and 2 um, below) span the two rows' wn, its pmos (1.5 and
* 2 um) sit at or below the wp=2 row; both rows divide at slow up to 4 GHz, above the
* 3.5 GHz that the first cell gets.
* The devices switch rail to rail, so no gm/ID row applies; for drive, the last rows of
* docs/tables/gmid_nmos_tt.csv and gmid_pmos_tt.csv (l=0.13 vov=0.5: 176 and 81.5 uA/um at
* |VDS| = 0.6 V) give P = 2 N, as in the output inverters.  Checked in the chain with
* benches/blocks/div_tb.py: the first cell toggles at 3.5 GHz (and 3.75 GHz) at ss, 1.14 V,
* 125 C; clock-rise to out-rise delay about 170 ps at tt in the chain.
*   Stage 1: PMOS stack w=2u each (two in series, so twice the NMOS), NMOS w=1u.
*   Stage 2: precharge PMOS w=1.5u; evaluate NMOS stack w=2u each.
*   Stage 3: PMOS w=2u; NMOS stack w=2u each.
*   All l=0.13u (minimum): the first cell must toggle at 3.5 GHz at the slow corner.
*   Output inverters: N 1u/P 2u (outb), N 1.5u/P 3u (out, drives the next clk, about 8 fF).
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u.
* Estimated wiring parasitics (Cw_*): 1 fF on internal nodes, 3 fF on out and outb.
.subckt tspc_div2 clk out outb vdd vss
* stage 1
XMp1 a  q   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMp2 x  clk a   vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn1 x  q   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stage 2
XMp3 y  clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMn2 y  x   b   vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn3 b  clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stage 3
XMp4 q  y   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn4 q  clk c   vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn5 c  y   vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output inverters
XMn6 outb q    vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp6 outb q    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn7 out  outb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMp7 out  outb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* estimated wiring parasitics
Cw_a a vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
Cw_b b vss 1f
Cw_c c vss 1f
Cw_q q vss 1f
Cw_out out vss 3f
Cw_outb outb vss 3f
.ends tspc_div2
