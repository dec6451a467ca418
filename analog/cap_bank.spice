* cap_bank (preliminary)
.subckt cap_bank p n d0 d1 d2 d3 d4 vdd vss
* bit 0: 1 unit cell(s)
XCp0_0 p sa0 cap_cmim w=2.18u l=2.18u
XCn0_0 n sb0 cap_cmim w=2.18u l=2.18u
XMs0_0 sa0 d0 sb0 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMd0a sa0 d0 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu0a sa0 d0 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMd0b sb0 d0 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu0b sb0 d0 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_sa0 sa0 vss 0.5f
Cw_sb0 sb0 vss 0.5f
Cw_d0 d0 vss 2.5f
* bit 1: 2 unit cell(s)
XCp1_0 p sa1 cap_cmim w=2.18u l=2.18u
XCn1_0 n sb1 cap_cmim w=2.18u l=2.18u
XCp1_1 p sa1 cap_cmim w=2.18u l=2.18u
XCn1_1 n sb1 cap_cmim w=2.18u l=2.18u
XMs1_0 sa1 d1 sb1 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs1_1 sa1 d1 sb1 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMd1a sa1 d1 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu1a sa1 d1 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMd1b sb1 d1 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu1b sb1 d1 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_sa1 sa1 vss 1f
Cw_sb1 sb1 vss 1f
Cw_d1 d1 vss 3f
* bit 2: 4 unit cell(s)
XCp2_0 p sa2 cap_cmim w=2.18u l=2.18u
XCn2_0 n sb2 cap_cmim w=2.18u l=2.18u
XCp2_1 p sa2 cap_cmim w=2.18u l=2.18u
XCn2_1 n sb2 cap_cmim w=2.18u l=2.18u
XCp2_2 p sa2 cap_cmim w=2.18u l=2.18u
XCn2_2 n sb2 cap_cmim w=2.18u l=2.18u
XCp2_3 p sa2 cap_cmim w=2.18u l=2.18u
XCn2_3 n sb2 cap_cmim w=2.18u l=2.18u
XMs2_0 sa2 d2 sb2 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs2_1 sa2 d2 sb2 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs2_2 sa2 d2 sb2 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs2_3 sa2 d2 sb2 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMd2a sa2 d2 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu2a sa2 d2 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMd2b sb2 d2 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu2b sb2 d2 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_sa2 sa2 vss 2f
Cw_sb2 sb2 vss 2f
Cw_d2 d2 vss 4f
* bit 3: 8 unit cell(s)
XCp3_0 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_0 n sb3 cap_cmim w=2.18u l=2.18u
XCp3_1 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_1 n sb3 cap_cmim w=2.18u l=2.18u
XCp3_2 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_2 n sb3 cap_cmim w=2.18u l=2.18u
XCp3_3 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_3 n sb3 cap_cmim w=2.18u l=2.18u
XCp3_4 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_4 n sb3 cap_cmim w=2.18u l=2.18u
XCp3_5 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_5 n sb3 cap_cmim w=2.18u l=2.18u
XCp3_6 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_6 n sb3 cap_cmim w=2.18u l=2.18u
XCp3_7 p sa3 cap_cmim w=2.18u l=2.18u
XCn3_7 n sb3 cap_cmim w=2.18u l=2.18u
XMs3_0 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs3_1 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs3_2 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs3_3 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs3_4 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs3_5 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs3_6 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs3_7 sa3 d3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMd3a sa3 d3 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu3a sa3 d3 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMd3b sb3 d3 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu3b sb3 d3 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_sa3 sa3 vss 4f
Cw_sb3 sb3 vss 4f
Cw_d3 d3 vss 6f
* bit 4: 16 unit cell(s)
XCp4_0 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_0 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_1 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_1 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_2 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_2 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_3 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_3 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_4 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_4 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_5 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_5 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_6 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_6 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_7 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_7 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_8 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_8 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_9 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_9 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_10 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_10 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_11 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_11 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_12 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_12 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_13 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_13 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_14 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_14 n sb4 cap_cmim w=2.18u l=2.18u
XCp4_15 p sa4 cap_cmim w=2.18u l=2.18u
XCn4_15 n sb4 cap_cmim w=2.18u l=2.18u
XMs4_0 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_1 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_2 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_3 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_4 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_5 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_6 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_7 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_8 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_9 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_10 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_11 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_12 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_13 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_14 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs4_15 sa4 d4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMd4a sa4 d4 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu4a sa4 d4 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMd4b sb4 d4 vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMu4b sb4 d4 vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_sa4 sa4 vss 8f
Cw_sb4 sb4 vss 8f
Cw_d4 d4 vss 10f
Cw_p p vss 5f
Cw_n n vss 5f
.ends cap_bank
