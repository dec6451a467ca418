# Constant-gm bias: sized for matching

Every figure here comes from the **schematic** (the transistor netlists of `analog/` on the IHP
SG13G2 models, nothing extracted) and names its run. All runs are of 2026-12-21, outside
signoff unless said, one ngspice process at a time. "Before" is bias_cgm as of commit a1e033e,
"after" as of commit be78aee (the header text was completed in later commits; its netlist is
unchanged since be78aee). Both were measured with the same bench,
`benches/blocks/bias_tb.py` as of commit b849b01 (the before runs from a checkout of b849b01,
whose bias_cgm is a1e033e's; the after runs from be78aee, whose bench is b849b01's):

    python3 benches/blocks/bias_tb.py --part bias startup psrr mm --seeds 50

(the three corners tt, slow, fast of the specification, each with its own corner header).

## What was changed and why

The core's MN1 was one 2u/0.26u unit and MN2 four of them; the core current's mismatch spread
was 5.8 % (1 sigma over mean, tt; a hand estimate from sigma(Vth) and the loop's gain had
given about 10 %), and every output carries it. The measured figures are in the section
"Mismatch spread".

| device | before | after | reason |
|---|---|---|---|
| MN1 | 1 unit (sg13_lv_nmos w=2u l=0.26u) | 36 units: 6 in series, each position 6 in parallel (m=6) | area x36: the kit's sigma(Vth) 5.4 mV to 0.9 mV; W/L and the unit's short-channel behaviour kept in every segment, so that the current moves over corners nearly as before |
| MN2 | 4 units (m=4) | 144 units: 6 in series of 24 | the same, K = 4 kept |
| RS | rppd w=1u l=8u | rppd w=2u l=13.33u in series with rsil w=1u l=52u | the composite core's current rose more with temperature than the unit's; rsil (tc1 3100 ppm/K) restores each corner's current; both lengths fitted at the three corners; w=2u for matching |
| MP3, MP4, MPo1..5 | w=8u l=1u ng=4 | w=12u l=1.5u ng=6 | 2.25x area for the core mirror's matching, longer channel for output resistance (the supply rejection below); 16u/2u settled 1.6x slower after en (155 against 98 ns at tt) for little more matching |
| MNo1..5 (output diodes) | 1 unit | 1 unit (unchanged) | the receiving blocks mirror from them with their own units: any other diode gives a ratio error that moves over corners (a 4x4 composite: +9.0 / +7.4 / +8.9 % at tt / slow / fast) |
| start-up MSP, MSN, MSS, MSD; enable switches | | unchanged | the core's node voltages are unchanged (ng 0.560 V, x 20 mV, MSS at vgs -0.46 V in the tt .op); the larger gate capacitance is charged by MSS within the settling times below |

What was tried on the way (exploratory variants of the block in a scratch folder, bias_tb
part bias, the same RS): one long 12u/1.56u MN1 (and four of it as MN2) moved tt / slow /
fast by -5.0 / +8.8 / -13.1 %; the 6x6 series composite by -0.4 / +6.4 / -6.1 %; with PMOS
16u/2u and rppd w=2u l=16u by +1.7 / +9.0 / -4.4 %. The rsil segment fixed that (the failure
note "bias_cgm: a larger core moved the currents at slow and fast").

## Nominal currents (receiving unit with its drain at 0.6 V)

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ib_osc, receiving unit (uA) | 50.059 | 50.120 | 49.746 | 49.703 | 54.434 | 54.396 |
| ib_inj, receiving unit (uA) | 50.059 | 50.120 | 49.746 | 49.703 | 54.434 | 54.396 |
| ib_cml, receiving unit (uA) | 50.059 | 50.120 | 49.746 | 49.703 | 54.434 | 54.396 |
| ib_pk, receiving unit (uA) | 50.059 | 50.120 | 49.746 | 49.703 | 54.434 | 54.396 |
| ib_mon, receiving unit (uA) | 50.059 | 50.120 | 49.746 | 49.703 | 54.434 | 54.396 |
| change of every output |  | +0.12 % |  | -0.09 % |  | -0.07 % |
| unit gate voltage, ib_osc (V) | 0.5475 | 0.5476 | 0.5789 | 0.5787 | 0.5210 | 0.5209 |
| vref_pk, no comparator (V) | 0.8837 | 0.8836 | 0.8280 | 0.8280 | 0.9456 | 0.9456 |
| supply current, en high (uA) | 398.2 | 398.7 | 398.3 | 397.8 | 431.4 | 431.1 |
| supply current, en low (uA) | 0.00195 | 0.00122 | 0.0298 | 0.0227 | 0.000752 | 0.000798 |
| largest output current, en low (uA) | 0.000199 | 0.000199 | 0.00268 | 0.00268 | 2.37e-05 | 2.37e-05 |

Every output is within 0.12 % of its earlier current at each corner.
The five outputs are identical copies at nominal. The supply current is unchanged (+0.1 % at
tt).

## Start-up, settling and supply rejection

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| 20 ns supply ramp: every output within 2 % (ns) | 47.5 | 109.2 | 53.9 | 130.2 | 41.4 | 91.9 |
| 20 ns ramp: ib_osc at 600 ns (uA) | 50.059 | 50.120 | 49.746 | 49.703 | 54.434 | 54.396 |
| 1 us supply ramp: within 2 % (ns) | 980.7 | 936.1 | 986.5 | 969.1 | 976.1 | 917.9 |
| 1 us ramp: ib_osc at 2 us (uA) | 50.059 | 50.120 | 49.746 | 49.703 | 54.434 | 54.396 |
| en rise: within 2 % (ns after the edge) | 34.0 | 98.0 | 41.1 | 120.7 | 27.6 | 79.7 |
| en rise: overshoot (%) | 0.00012 | 9.4e-05 | 1.1e-05 | 1.4e-06 | 2e-05 | 1.7e-05 |
| en fall: largest output current 50 ns later (uA) | 0.000145 | 0.000193 | 0.00267 | 0.00268 | 0.000313 | 0.000157 |
| supply rejection DC: ib_osc change per volt of vdd (%/V) | 71.96 | 26.43 | 93.65 | 45.31 | 59.62 | 20.08 |
| supply rejection 1 MHz: ib_osc change per volt of vdd (%/V) | 71.94 | 26.63 | 93.59 | 45.31 | 59.61 | 20.33 |
| supply rejection 10 MHz: ib_osc change per volt of vdd (%/V) | 69.97 | 36.71 | 89.74 | 48.29 | 58.68 | 32.32 |
| supply rejection 100 MHz: ib_osc change per volt of vdd (%/V) | 34.18 | 33.96 | 30.77 | 30.83 | 37.80 | 37.43 |
| supply rejection 1 GHz: ib_osc change per volt of vdd (%/V) | 5.48 | 5.25 | 4.19 | 3.99 | 7.17 | 6.84 |

The bias starts at every corner from both ramps and settles to the operating point's current
(the last sample equals part bias's current to the digits printed). Settling after en is
about three times longer (98 / 121 / 80 ns against 34 / 41 / 28 ns): the gate capacitance on
ng (180 units) and pg (seven 12u/1.5u PMOS) is larger, with no overshoot, so the loop stays
overdamped. The sequencer holds the next step for BIAS_WAIT = 128 clk_ctl cycles (1.17 us)
after bias_en, ten times the slowest figure. Supply rejection is better in DC and up to
10 MHz (by 1.8 to 3.0 times), the same at 100 MHz (slow 30.83 against 30.77 %/V, the others
lower) and lower at 1 GHz.

### Start-up under mismatch

`python3 benches/blocks/bias_tb.py --part mmsu --seeds 10` (the 20 ns supply ramp and the en
edge at seeds 1 to 10 with part mm's mismatch sections), bench of commit 52680e3: after on
52680e3 itself, before on a checkout of b849b01 with that bench file:

| figure (worst of 10 seeds) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| 20 ns ramp: every output within 2 % (ns) | 49.6 | 116.2 | 56.3 | 137.4 | 43.3 | 98.3 |
| en rise: within 2 % (ns after the edge) | 36.1 | 105.6 | 43.3 | 128.8 | 29.5 | 86.5 |
| smallest output current at the end, one-unit receiver with mismatch (uA) | 42.20 | 44.12 | 43.23 | 45.07 | 45.11 | 47.00 |

Every sample starts at every corner; the smallest current is that of the receiving unit's
and diode's own mismatch (section Mismatch spread), not of a failed start.

## Mismatch spread

Part mm of the bench: 50 fixed seeds (1 to 50) at each corner, each one ngspice run of the
operating point with every section of the corner's kit files taken as `_mismatch` and
`.option seed=N` (as signoff draws a sample). Each output feeds two receiving units, one with
the kit's mismatch and one with `mm_ok=0`; the leg current is ngspice's drain current of the
output's PMOS leg (MPo1 to MPo5), the core's that of MP3. With 50 samples a 1 sigma figure
has a statistical uncertainty of about 10 % of itself.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ib_osc, leg current: 1 sigma / mean (%) | 5.64 | 1.30 | 4.39 | 1.07 | 6.15 | 1.43 |
| ib_osc, receiver without mismatch: 1 sigma / mean (%) | 7.09 | 4.30 | 5.57 | 3.46 | 7.84 | 4.80 |
| ib_osc, receiver with mismatch: 1 sigma / mean (%) | 8.53 | 5.40 | 6.65 | 4.41 | 9.49 | 5.99 |
| ib_inj, leg current: 1 sigma / mean (%) | 5.65 | 1.26 | 4.41 | 1.04 | 6.15 | 1.39 |
| ib_inj, receiver without mismatch: 1 sigma / mean (%) | 6.52 | 4.92 | 5.14 | 3.98 | 7.15 | 5.48 |
| ib_inj, receiver with mismatch: 1 sigma / mean (%) | 7.87 | 6.26 | 6.24 | 5.12 | 8.72 | 6.94 |
| ib_cml, leg current: 1 sigma / mean (%) | 5.73 | 1.29 | 4.48 | 1.05 | 6.24 | 1.43 |
| ib_cml, receiver without mismatch: 1 sigma / mean (%) | 6.64 | 4.16 | 5.24 | 3.32 | 7.29 | 4.66 |
| ib_cml, receiver with mismatch: 1 sigma / mean (%) | 8.16 | 5.69 | 6.45 | 4.54 | 9.07 | 6.39 |
| ib_pk, leg current: 1 sigma / mean (%) | 5.61 | 1.33 | 4.37 | 1.11 | 6.12 | 1.47 |
| ib_pk, receiver without mismatch: 1 sigma / mean (%) | 7.79 | 4.49 | 6.13 | 3.63 | 8.58 | 5.02 |
| ib_pk, receiver with mismatch: 1 sigma / mean (%) | 9.93 | 6.96 | 7.91 | 5.65 | 10.95 | 7.76 |
| ib_mon, leg current: 1 sigma / mean (%) | 5.65 | 1.27 | 4.40 | 1.05 | 6.17 | 1.41 |
| ib_mon, receiver without mismatch: 1 sigma / mean (%) | 7.17 | 4.49 | 5.58 | 3.58 | 7.94 | 5.05 |
| ib_mon, receiver with mismatch: 1 sigma / mean (%) | 7.91 | 6.01 | 6.19 | 4.77 | 8.81 | 6.78 |
| core (MP3 into MN1): 1 sigma / mean (%) | 5.77 | 1.34 | 4.49 | 1.09 | 6.29 | 1.49 |
| ib_osc, receiver without mismatch: mean of 50 seeds (uA) | 50.76 | 50.17 | 50.23 | 49.70 | 55.31 | 54.48 |
| ib_osc leg: mean of 50 seeds (uA) | 49.39 | 49.06 | 49.59 | 49.28 | 53.18 | 52.65 |

What the three figures mean:
- **leg current**: what the block delivers into its output diode; the core, its PMOS
  mirror and RS. ib_osc: 1.30 / 1.07 / 1.43 % (from 5.64 / 4.39 / 6.15 %): under 2 % at every corner.
- **receiver without mismatch**: the current that a receiving unit with no mismatch of its
  own gets, i.e. the block's whole part including its output diode MNo. ib_osc: 4.30 / 3.46 /
  4.80 % (from 7.09 / 5.57 / 7.84 %). Not under 2 %: the output diode, one unit as the
  project's bias convention needs, now carries most of it (3.3 to 4.6 %, these two rows in
  quadrature).
- **receiver with mismatch**: a one-unit receiver with the kit's mismatch (the peak
  detector's sink, for instance). ib_osc 5.40 / 4.41 / 5.99 %. A receiver of k units averages
  its own part down, towards the row above.

After the change the samples' mean of ib_osc (receiver without mismatch) lies within 0.08 uA
of the nominal current (part bias); before, it lay 0.5 to 0.9 uA above it, 1.2 to 1.4
standard errors of the mean at that spread.

## Whole-IP bench: osc at tt

`signoff sim signoff/iresclk.toml osc --corner tt -j 1 --out build/signoff/osc_tt`, on commit
a1e033e (a second checkout) and on commit be78aee:

| figure | a1e033e | be78aee |
|---|---|---|
| coupling_ratio | 0.3660 | 0.3660 |
| wrong_mode_starts | 0 | 0 |
| failed_starts | 0 | 0 |
| rows coupling_ratio, stable_mode, startup | met | met |
| i_step_pos: lead, 90 % amplitude time, frequency, amplitude | 89.99 deg, 2.26 ns, 7.0248 GHz, 0.953 V | 89.99 deg, 2.26 ns, 7.0247 GHz, 0.953 V |
| iq_burst_unwanted_order: lead, time, frequency, amplitude | 109.02 deg, 4.04 ns, 6.9785 GHz, 0.933 V | 108.91 deg, 4.04 ns, 6.9786 GHz, 0.934 V |
| qosc supply at amp_code 30; tail_dac; amplitude | 6.310 mA; 0.237 mA; 1.000 V | 6.316 mA; 0.237 mA; 1.001 V |
| the bench's own cost report | 124.7 core-seconds | 154.5 core-seconds |

The bench's figures are unchanged; its comment lines move by what +0.12 % of ib_osc gives
(0.1 % of qosc supply, 0.1 MHz, 1 mV). The cost was read on a shared, loaded machine; the
block has 10 more PSP instances than before (twelve core instances in place of two).

## Peak detector reference and injection DAC (parts pk and dac)

`python3 benches/blocks/bias_tb.py --part pk dac` at the three corners: before from the
checkout of b849b01, after on be78aee's netlist of bias_cgm (run while only the header's
comments were being edited). These parts read ib_pk (the replica's sink and the
detector's) and ib_inj (inj_dac's units).

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| comparator trip amplitude (V single-ended peak) | 0.4451 | 0.4452 | 0.4595 | 0.4595 | 0.4335 | 0.4335 |
| vref_pk with the comparator clocked (V) | 0.8753 | 0.8753 | 0.8211 | 0.8212 | 0.9354 | 0.9354 |
| pk at 0.45 V (V) | 0.8788 | 0.8787 | 0.8145 | 0.8146 | 0.9473 | 0.9474 |
| pk slope at 0.45 V (mV per 10 mV) | 7.153 | 7.153 | 6.935 | 6.935 | 7.240 | 7.240 |
| peak detector input capacitance (fF) | 6.60 | 6.60 | 6.41 | 6.41 | 6.82 | 6.82 |
| inj_dac LSB, tail at 0.6 V (uA) | 24.264 | 24.293 | 23.693 | 23.673 | 26.733 | 26.715 |
| inj_dac INL (LSB) | 0.0043 | 0.0043 | 0.0022 | 0.0022 | 0.0179 | 0.0179 |
| inj_dac LSB, tail at 0.3 V (uA) | 21.319 | 21.345 | 21.000 | 20.981 | 23.315 | 23.299 |
| inj_dac code 63, tail at 0.6 V (uA) | 1528.7 | 1530.5 | 1492.7 | 1491.4 | 1684.2 | 1683.0 |

The trip amplitude and vref_pk move by at most 0.1 mV, the DAC's steps by the outputs'
+0.12 / -0.09 / -0.07 %. The trip amplitudes are 0.445 / 0.460 / 0.434 V on both designs;
the block's header stated 0.447 / 0.461 / 0.436 V from an earlier run, and the model's
parameter files carry those (not changed here).

## What was not run

- The other whole-IP benches (lock, quadrature with its mismatch samples, bank, monitor,
  model, compare): their figures depend on the nominal currents, which moved by at most
  0.12 %; the quadrature row's mismatch samples now draw a smaller bias spread, not
  measured.
- The model's noise figures: the bias's noise sources (its devices' .noise) change with the
  larger core; not run again.
- The 1 us supply ramp under mismatch samples (part mmsu runs the 20 ns ramp and en only).

## Open points

- The output diodes MNo1..5 set most of the spread a receiving block sees (3.3 to 4.6 %).
  Cutting it needs more area at the same current density. A diode of M parallel units
  carrying M x 50 uA would be exact at every corner but costs (M - 1) x 50 uA a leg
  (M = 4 on ib_osc alone: +150 uA, about +0.18 mW, and about half the diode's part). Not
  done: it moves the power row.
