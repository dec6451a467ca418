# iresclk blocks and ports

One analog leaf a file, `analog/NAME.spice`, a hand-written ngspice subcircuit whose header
comment gives its topology and the reason for each size; one logic module a file,
`rtl/NAME.sv`. Levels above the leaves (`analog/*_top.spice`) hold only instances (of leaves
and of the kit's standard cells); the benches include them, and signoff's library lists only
the leaves. Ports are
in subcircuit order; `vdd` is the 1.2 V core supply, `vss` ground and substrate; `_p`/`_n`
are the two sides of a differential pair; codes are CMOS levels, bit 0 first.

## IP pins
`vdd vddd vddl vss ref_p ref_n i_p i_n q_p q_n clk_ctl rst_n spi_sclk spi_csn spi_mosi
spi_miso lock`; `i_*`/`q_*` are the tank ends of the four clock wires. Three 1.2 V supplies,
each on its own pins and bond wires: `vdd` the tanks, DACs, bias, detectors and monitor;
`vddd` the dividers, the bang-bang detector, the comparators and the phase sampler; `vddl`
the logic alone (its cells and output cells; a port of `iresclk_analog`, which holds its
decoupling), so that its clock-edge current does not ride on the chains' and tanks' rails.

## Conventions
- **Devices.** sg13_lv_nmos and sg13_lv_pmos with junction areas (ad, as, pd, ps) from their
  finger layout; kit resistors (rppd) and capacitors (cap_cmim). Plain R, L, C stand only for
  a coil (pi model: the kit has no inductor model), a clock wire (RC ladder) and estimated
  wiring parasitics (named `Cw_*`, stated in each block).
- **Simulation form of repeated cells.** Identical cells in parallel (the bank's unit cells)
  stand as one instance with `m`, one model evaluation for all of them.
- **Bias.** Every `ib_*` output of `bias_cgm` and every `ibias`/`ib` input is an NMOS
  gate-bias voltage node: `bias_cgm` drives it from a diode-connected unit device
  (sg13_lv_nmos w=2u l=0.26u) carrying 50 uA at typical; a block makes k x 50 uA with k copies
  of that device. `icore` and `icpl` (tail_dac to qosc) are gate-bias nodes of the same kind.
- **Bank code.** bit = 1 switches that bit's capacitors in (lower frequency). Both tanks'
  banks take the same code.
- **Detector.** `early` = the oscillator's divided clock arrived first (the oscillator is
  fast): the bank code must rise; `late` = the incoming clock's arrived first.

## Analog leaves (`analog/`)
| block | ports | what it is |
|---|---|---|
| `qosc` | `i_p i_n q_p q_n icore icpl vdd vss` | two cross-coupled NMOS pairs and the anti-phase coupling pairs, with an RC delay (rppd, cap_cmim) ahead of each coupling gate; coupling ratio 0.375 by tail copies (18:48) |
| `coil` | `p n ct vss` | centre-tapped tank coil, pi model, Q of 10 at 7.0 GHz at 27 °C; `.param l_coil_diff` |
| `clk_wire` | `drv lane1 lane2 lane3 lane4 vss` | 1.2 mm TopMetal2 wire, 16 pi sections, four 25 fF lane loads; `wire_r`, `wire_c` |
| `cap_bank` | `p n d0 d1 d2 d3 d4 vdd vss` | 5-bit binary-weighted cap_cmim bank, 3-finger sg13_lv_nmos switches (each switch node one end and one shared diffusion: p and n sides equal at every code); the block that is drawn (layout/cap_bank.py, signoff/cap_bank.toml; every bench of the IP that holds it simulates its extraction) |
| `tail_dac` | `a0 a1 a2 a3 a4 a5 ibias icore icpl vdd vss` | amplitude DAC: core and coupling tail references from `amp_code` |
| `inj_pair` | `ref_p ref_n out_p out_n tail en vdd vss` | differential NMOS pair, AC-coupled from its ppf_buf with its gates biased at vdd, drains on its tank; `en` low holds the gates and the tail at 0.3 vdd (within the kit's 1.6 V against the tank) and shorts the gates; one on each tank: I on inj_en, Q (out_p on q_n) on inj_en AND qinj, gated in the base mode |
| `ref_ppf` | `in_p in_n i_p i_n q_p q_n vss` | passive RC-CR quadrature split (4 rppd, 4 cap_cmim) of the incoming clock for the quadrature-injection mode: I a low-pass, Q a high-pass 90 degrees ahead, exact for equal loads |
| `ppf_buf` | `in_p in_n alt_p alt_n out_p out_n in_off alt_off en ibias vdd vss` | CML buffer with a two-way input (two pairs on one tail, each side's gate bias switched, the alt side's gates shorted while off) driving one injection pair: the I buffer from the pins' clock (alt) in the base mode and from ref_ppf's I (in) in the mode; the Q buffer from ref_ppf's Q in the mode, off in the base mode; en (its tail switch) on its pair's enable, so that the buffer is off while its pair is gated |
| `inj_dac` | `g0 g1 g2 g3 g4 g5 en ibias tail vdd vss` | 6-bit injection tail DAC; `en` low gates injection off |
| `peak_det` | `in_p in_n pk ib vdd vss` | peak detector on a tank; port `ib` added (its bias, from `ib_pk`) |
| `sa_cmp` | `clk in_p in_n out_p out_n vdd vss` | StrongARM comparator with a set-NMOS and cross-coupled-inverter latch (21 MOS) |
| `cml_buf` | `in_p in_n out_p out_n ibias vdd vss` (parameters `rlw rll`, its loads' size: 1u x 3.6u, the monitor's two buffers 4u x 15.2u) | CML buffer |
| `cml_div2` | `clk_p clk_n out_p out_n tm_p tm_n ts_p ts_n ibias vdd vss` | CML divide-by-2 (two CML latches); `tm_*`/`ts_*` are taps of the master and slave latch (a 2u NMOS pair on a tail of two bias units from `ibias`, 4 kohm rppd loads, 25 fF cap_cmim on each output), read by the phase sampler, open where nothing reads them |
| `cml2cmos` | `in_p in_n out en ib vdd vss` | CML to rail-to-rail converter: a current-biased push-pull stage 0 on each input (four unit currents from `ib`, port added, so that its gain holds where the self-biased inverters have little current, at ss, 1.14 V, -40 C), then the self-biased inverters; its output stage a NAND2 with `en`: `en` low holds `out` high, so that a stopped input leaves the TSPC counter's clock at the rail (the reference chain's `en` is ref_det's `ok`, the oscillator chain's the supply) |
| `ref_det` | `in_p in_n ok ibias vdd vss` | presence detector of the incoming clock (a leaf added to the specification's list): AC-coupled class-C rectifier of kit units into an rhigh load, against a replica of itself at rest into twice the load, with a continuous-time comparator; `ok` high while the clock is there (rises at 35 to 50 % of its 250 mV peak a side, falls 1.4 to 1.9 ns after it stops) |
| `tspc_div2` | `clk out outb vdd vss` | TSPC divide-by-2 |
| `bbpfd` | `ref fb clk_rt early late vdd vss` | tri-state PFD of two hand-made resettable flops with an RC-delayed reset that releases at once, sa_cmp arbiter on the flops' outputs, TSPC retiming flop on an RC-delayed clk_rt (68 MOS with its sa_cmp) |
| `bias_cgm` | `en ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd vss` | constant-gm bias with start-up; `ib_mon`'s diode four units in parallel on four legs (the monitor buffers' tails follow it, so its mismatch is the monitor's gain spread), every other output one unit |
| `qmon_mixer` | `i_p i_n q_p q_n swap out_p out_n vdd vss` | passive NMOS mixer, I times Q: two switching quads with AC-coupled gates and switched nodes (quad A: LO I, RF Q; quad B: LO Q, RF I), no switch in the 7 GHz path; `swap` selects which quad's outputs reach the average |
| `qmon_avg` | `in_p in_n out_p out_n vss` | rppd and cap_cmim average (two RC sections, sized for one search decision a cycle) |
| `qmon_dac` | `r0 r1 r2 r3 r4 r5 out_p out_n vdd vss` | 6-bit resistive reference DAC of the monitor, its bits driven by its own inverters; centres the searches on the mixer's offset |

## Levels above the leaves (instances only)
| file | subcircuit | what it holds |
|---|---|---|
| `analog/osc_chain_top.spice` | `osc_chain in_p in_n fb clk_ctl tm_p tm_n ts_p ts_n ib vdd vss` | cml_buf, cml_div2, cml2cmos (its `en` tied to the supply), 4 tspc_div2 to `fb` (218.75 MHz), a fifth to `clk_ctl`; `tm_*`/`ts_*` the divider's taps |
| `analog/ref_chain_top.spice` | `ref_chain in_p in_n ref ref_tick tm_p tm_n ts_p ts_n ib vdd vss` | the matched chain on the incoming clock to `ref`, three more tspc_div2 to `ref_tick`; `tm_*`/`ts_*` the divider's taps (the phase sampler's dummy loads them); ref_det on the same pins enables cml2cmos, so that ref and ref_tick stop when the incoming clock does |
| `analog/osc_ph_top.spice` | `osc_ph ref fb clk_ctl otm_p otm_n ots_p ots_n rtm_p rtm_n rts_p rts_n osc_ph0 osc_ph1 vdd vss` | the phase sampler: two sa_cmp on the oscillator chain's taps (master to bit 0, slave to bit 1) clocked on `ref`'s falling edge through a kit sg13g2_inv_1, two kit sg13g2_dfrbpq_1 on `clk_ctl`'s rising edge (reset tied high by sg13g2_tiehi) giving `osc_ph0 osc_ph1`; the dummy: a kit inverter on `fb` clocking two sa_cmp on the reference chain's taps (outputs open): the same loads and kick-backs on both chains, which land at the same point of their cycles only when `fb`'s locked offset from `ref` is 0 or half a period (it was 0.22 to 4.23 ns in the benches' runs) |
| `analog/qmon_gate_top.spice` | `qmon_gate clk_ctl qmon_en qmon_clk vdd vss` | the monitor comparator's clock gate: one kit sg13g2_nor2b_1 (A = `clk_ctl`, B_N = `qmon_en`), `qmon_clk` = NOT `clk_ctl` while `qmon_en`: the comparator decides on `clk_ctl`'s falling edge, half a period after each code step of rtl/qmon_ctrl.sv, and is not clocked while the monitor is idle; `qmon_en` must settle before that falling edge (its output delay in flow/iresclk_ctrl.sdc) |
| `analog/iresclk_top.spice` | `iresclk_analog vdd vddd vss ref_p ref_n i_p i_n q_p q_n ... vddl osc_ph0 osc_ph1 qinj` (vdd: the tanks' and analog blocks' supply; vddd: the dividers, detector, comparators and phase sampler; vddl: the logic's supply pin and rail, an IP pin of its own behind its own bond wire (nothing joins it to vddd on the die), with its own kit NMOS decoupling, 800 pF direct and 400 pF behind a 1.0 ohm kit rsil; then the phase sampler's Gray code, bit 0 and bit 1, CMOS on vddd; the last port qinj, CMOS, high = the quadrature-injection mode, from the logic's register bit, tied low by the benches until the logic has the output) | every analog block, with the IP's own MIM decoupling on vdd and vddd and the logic's pin vddl with its decoupling: both tanks with coils, banks and wires, the injection, both chains, the detector, the phase sampler, the amplitude loop's detector and comparator, the monitor with its comparator's clock gate (`qmon_gate` on `clk_ctl` and the logic's `qmon_en`, which is a port in place of a gated clock; ports in its header) |

## Logic (`rtl/`, clock `clk_ctl`, 109.375 MHz)
`iresclk_ctrl` is the top (ports as in the block page of the specification; `osc_ph[1:0]` is
the phase sampler's Gray code, which the analog side's kit flop retimes and the top's input
register takes as the synchroniser's second stage). Inside:
`seq` (bias, amplitude, band search with injection gated, injection on; LOR on loss of
reference, left only by a restart; with CFG's relock enable, set at reset, a loss of lock held
8 clk cycles with no loss of reference gates injection, runs band search again from the present
code and enables injection again, and RELOCKS counts it), `dlf_bank` (binary band search voting
256 decisions a trial, or from the present code after a relock, then the nearer code of the
bracket by the phase sampler's travel over 64 samples at each of its two codes, with injection
gated, walking on the travel's sign where a vote went wrong; the code, the override's too,
moves only while band search runs, `en` high and `inj_en` low, frozen under loss of reference),
`dlf_amp` (clamped at `AMP_MAX_CODE`; the override too moves the code only in the amplitude
loop's state), `lock_det` (a beat when the phase sampler's code `osc_ph` travels 2 states net
within the last 8 samples, or a jump of 2 is confirmed by the next sample, judged from sample 5
after `inj_en`; lol when the beat holds 4 samples, on a slip of `ref_tick` against `clk_ctl`
after lock, or when injection falls after lock; lock from sample 11, 22 comparison cycles, with
no beat and no slip; the bang-bang decision plays no part), `lor_det` (`ref_tick` through a two-flop synchroniser; lor after 4
clk cycles without a level change; both loop filters land a step only on a level change
that came after the step's decision), `qmon_ctrl` (the monitor's two 6-bit searches, swap low
then high; `reading` = the sum of the swap-0 result and the swap-1 register, 62 at no
quadrature error; parameters SETTLE and SETTLE_SWAP), `regs` (SPI mode 0 slave; register map in its
header and in docs/results/logic.md).
Reset values start the oscillator: bias_en 1, amp_code 28, bank_code 16, inj_code 48 (the
injection code in use, which every bench runs), inj_en 0.

## Bench-only files
`benches/behavioural/` holds behavioural stand-ins with the leaves' names and ports, used
only to bring the loop up; `benches/cosim/lock_preset.sv` presets the logic's codes for the
closed-loop bench. Neither is part of the IP.
