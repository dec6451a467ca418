# Sizing tables

Small CSV tables from ngspice sweeps on IHP SG13G2 (sg13_lv devices, rppd), one per corner of
the specification: `tt` (tt, 1.2 V, 27 C), `slow` (ss, 1.14 V, 125 C, res/cap wcs), `fast`
(ff, 1.26 V, -40 C, res/cap bcs). Every figure comes from a transistor-level simulation; none
is edited by hand. Each file starts with two comment lines (`#`): the generator stamp and the
columns' units and conditions; the third line names the columns.

Regenerate (all corners, about 5 minutes on one core, one ngspice process at a time):

    python3 benches/tables/sweep.py                  # all tables, all three corners
    python3 benches/tables/sweep.py --corner tt      # one corner
    python3 benches/tables/sweep.py --only gmid      # some tables: gmid, cml, tspc

Scratch decks and waveforms go to `--workdir DIR` (by default a folder outside the clone,
never the repo). The script exits non-zero when a simulation or a measurement fails. The
helpers it measures with are in `benches/tables/extract.py`, tested by `tests/test_tables.py`.

## gmid_nmos_<corner>.csv, gmid_pmos_<corner>.csv

sg13_lv_nmos / sg13_lv_pmos, W = 1 um, ng = 1 (junction areas 0.34 pm^2 and 2.68 um
perimeters each side), L = 0.13 and 0.26 um, |VDS| = 0.6 V, bulk at source. 25 overdrives
per length: -0.2 to +0.3 V in 25 mV steps, then 0.35 to 0.5 V in 50 mV steps.

| column | meaning |
|---|---|
| l_um | drawn length |
| vgs_v | gate-source voltage (magnitude for pmos) |
| vov_v | vgs - vth |
| id_per_w_ua_um | drain current per um of width |
| gm_id_per_v | gm / ID |
| gm_gds | intrinsic gain gm / gds |
| ft_ghz | gm / (2 pi Cgg), Cgg = cgg + cgsol + cgdol of the PSP operating point (PSP's `cgg` is the intrinsic part only; the sum equals the gate capacitance an AC probe measures and gives PSP's own `fug`) |
| vth_v | PSP's `vth` at that bias (drain bias included; magnitude for pmos) |

The operating point is at |VDS| = 0.6 V, so Cgg includes the gate-drain overlap at that bias
(no Miller factor). vth is found in a first pass at |VGS| = 0.6 V; a pmos row's vov can be a
few mV off the grid, because its vth moves a little with VGS.

## delay_cml_<corner>.csv

One CML buffer stage: an sg13_lv_nmos pair at L = 0.13 um, rppd load resistors to vdd, and a
tail of k project bias units (sg13_lv_nmos w=2u l=0.26u, k = Itail / 50 uA) whose gate comes
from a diode-connected bias unit fed with 50 uA (the bench's stand-in for the bias
generator). The stage under test sits in a chain: the incoming clock (7 GHz, 250 mV peak each
side around 0.8 V, 50 ohm each side, 25 ps 20-80 % edges) drives a first stage, that one a
second identical stage, which drives the stage under test; the stage under test drives an
identical stage that drives one more. 3 fF estimated wire load on every output net.

Swept: tail current 0.5, 1, 1.5, 2, 3 mA; load R for a single-ended swing Itail*R of 0.3 V
and 0.4 V; pair width for gm/ID = 10, 8 and 6 /V at Itail/2, taken from
`gmid_nmos_tt.csv` at L = 0.13 um (the same geometry at every corner). Resistor width
follows 0.3 mA per um, its length is fitted at tt; the slow and fast rows keep that geometry.

| column | meaning |
|---|---|
| itail_ma | nominal tail current, k x 50 uA |
| swing_target_v | Itail * R, single-ended, V pp |
| rload_ohm | load resistance aimed at (tt) |
| r_w_um, r_l_um | rppd geometry |
| pair_gm_id | gm/ID the pair was sized for |
| w_pair_um, ng_pair | pair device width (each side) and its fingers (at most 2 um a finger) |
| itail_meas_ma | the stage's mean supply current in the transient |
| delay_ps | mean delay from the input's differential zero crossing to the output's, rising and falling averaged, at 7 GHz |
| swing_v_pp_diff | differential output, V pp (cycle mean) |
| gain_at_7g | ratio of the 7 GHz fundamentals, output / input, in that transient (large signal) |
| ac_gain_at_7g | small-signal differential gain at 7 GHz, balanced operating point, same load |

Reading it: a resistor-loaded stage at 7 GHz has little gain left. The small-signal gain at
7 GHz stays between 0.68 and 1.22 over all rows and corners, and no row reaches more than
0.8 of its target swing (2 x Itail*R differential): the load capacitance, not the current,
limits it.

## delay_tspc_<corner>.csv

A 9-transistor TSPC positive-edge flip-flop (p-latch, precharged n stage, clocked output
stage; QB = not D after each rising clock edge), every nmos `wn`, every pmos `wp`, all
L = 0.13 um, wired as a divide-by-2 (QB to its own D). QB also drives the D input of a copy
of itself on the same clock. The clock is a rail-to-rail pulse (25 ps 20-80 %, shorter when
the period needs it) from 50 ohm, through three inverters (fanout 2, 2, and a last one as
wide as the clocked gates it drives). Estimated wire loads: 1 fF on each internal node, 2 fF
on QB and on the clock.

| column | meaning |
|---|---|
| wn_um, wp_um | nmos and pmos widths |
| f_delay_ghz | input frequency where the delays were measured (2 GHz) |
| tcq_rise_ps, tcq_fall_ps | rising clock (vdd/2) to QB rising / falling (vdd/2), mean over the cycles after warm-up |
| idd_ua | mean supply current of the flip-flop under test at f_delay |
| fmax_div2_ghz | highest input frequency of the list 2, 3, 3.5, 4, 5, 6, 7, 8, 10, 12, 14 GHz at which it, and every lower one, divides correctly over 64 input cycles (one full 20 %-80 % output transition each input period, alternating) after 4 warm-up cycles |
| first_fail_ghz | the first frequency of the list that failed (nan: none) |
| fmax_limit | what ended the list: `divider` (it failed to divide), `clock` (the bench's clock did not swing 10-90 %), `list_end` |

Division runs use 50 time steps a cycle; the delays at 2 GHz agree within 0.3 ps with a
2 ps-step run.
