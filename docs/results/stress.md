# Device stress: results

Every figure here is from the **schematic with the drawn bank extracted** (the transistor
netlists of `analog/` on the IHP SG13G2 models in ngspice, the bank as the capacitance-only
extraction that `make pex` writes, build/layout/cap_bank_pex.spice, as every bench outside
signoff takes it), 2026-12-21, outside signoff (each corner's models from benches/spice.py, one
ngspice thread a run). Each table names the command and the commit of its runs.

The present design is commit c665453's injection path (each injection pair driven through its
ppf_buf, whose tail switch is on the pair's enable, the buffer off while its pair is gated,
and the gated pair's short switch MSH 8 um) at the injection code in use since 70ce440, 48.
Its figures: section The injection code 48; at code 32, section Every state at every corner
(injection code 32, commit 3656685). The sections marked **History** keep the figures of the designs before (commit
d81503a: the pair on the pins, gated at 0.3 vdd with a 64 um short; a1e033e: gated at vss,
24 um), as they were measured.

## The rating

The kit's lv MOS models carry `VGS_MAX = VGD_MAX = VGB_MAX = VDS_MAX = VDB_MAX = VSB_MAX = 1.6`
V (the kit's low-voltage MOS model parameters for ngspice, checked when a deck sets `SWSOA`).
That is the rating here, on every terminal pair, in every state, at every corner. The stress
bench judged, until this page, Vgs and Vgd against 1.65 V and Vds against 1.5 V, only locked,
and only the core, coupling and injection devices; it now judges the kit's 1.6 V on all six
pairs.

## The bench (benches/blocks/stress_tb.py)

`python3 benches/blocks/stress_tb.py --corner CORNER` (its module text has the method). The
deck is the quadrature bench's: both tanks with coils, banks and wires, qosc, tail_dac,
bias_cgm, the injection path as the top has it (ref_ppf, both ppf_buf with their tail switches
on their pairs' enables, the I pair with its inj_dac and the Q pair with its own, gated in the
base mode; at d81503a the injection pair with inj_dac on the pins and its dummy on Q), the peak
detectors, the chain's input buffer driving the chain's divider, the Q dummy buffer driving
its own divider, the monitor's two buffers. Its states (locked_qinj since the
quadrature-injection mode was built; the runs of d81503a have the other four):

| state | what runs | windows |
|---|---|---|
| reset | amplitude code 28, bank code 16, injection gated, the incoming clock running | the last ten cycles before 5.45 ns |
| band_search | the amplitude code in use (30 / 57 / 15 at tt / slow / fast), the bank code in use (13 / 5 / 23) and its neighbour, injection gated, the clock running | ten cycles at each code, and the code step itself (bit 0 changes at 5.5 ns; 5.4 to 6.9 ns, no settling asked) |
| locked | the quadrature bench's two locked runs (the clock at the free-running frequency plus and minus half a bank step) and a third at the centre (the clock at the free-running frequency) | the last 1 ns of each |
| lor | loss of reference: the codes in use held, injection gated, the clock stopped at its 0.8 V common mode (the quadrature bench's run A) | ten cycles at each code |
| locked_qinj | the quadrature-injection mode (both tanks injected through ref_ppf and the ppf_buf pair, the mode bit high): the quadrature bench's two locked runs in that mode | the last 1 ns of each |

Devices: every MOS device inside every block instance on a tank node, read from the netlist
through its subcircuits (the core and its tails, the coupling pairs and their tails, both
banks' switches, grouped as on, off and, in a code-step window, the cell that steps; the
injection pair, its switches and its dummy on Q; both peak detectors; the chain's buffer, the Q
dummy buffer and the monitor's two buffers): 132 devices (12 in qosc, 43 in each bank as
extracted, 8 in each injection pair, 3 in each peak detector and each buffer). For each, the
largest |V| of each terminal pair over each window from the simulated node voltages; a state's
figure is the worst over its windows. A state counts only when each window's tank peak moved by
at most 10 mV between its halves and, locked, the quadrature bench's own lock judgement finds
the run locked and settled; else it prints no figure and the bench exits 1. Every state below
settled (the largest move 1.7 mV).

Tests: tests/test_stress_measure.py (terminal-pair stress of known waves, both polarities and
the window; the worst per group in both orders; a growing and a steady wave's settling; the
kit's SOA lines counted, the largest kept, a garbled line left out; the triode share and the
fundamental of known waves; the netlist flattened through two levels; the groups).

## The injection code 48 (the design of 70ce440)

`python3 benches/blocks/stress_tb.py --corner tt slow fast` on the working tree of 70ce440
(QOSC_RUN_DIR set to a scratch folder), 2026-12-22, schematic, cap_bank extracted; the injection
code in use 48 instead of 32 (the next section). The tank's peak, V, and the devices over the
rating (16 in each state but reset at slow, 0, and band search, 20, with bank bit 0's PMOS
pull-up across the code step, and reset at fast, 83, as before):

| state | tt | slow | fast |
|---|---|---|---|
| reset | 1.632 | 1.365 | 1.948 |
| band search | 1.671 | 1.661 | 1.676 |
| locked | **1.783** (1.756 at code 32) | 1.723 (1.708) | **1.837** (1.800) |
| loss of reference | 1.672 | 1.661 | 1.676 |
| locked, quadrature-injection mode | 1.737 (1.722) | 1.686 (1.677) | 1.795 (1.770) |

Only the locked states move: the stronger injection, in phase with the tank at the lock's
centre, adds to its amplitude, which the amplitude loop, idle under lock, does not take back.
The injection pair stays within the rating locked (Vgd 0.774 / 0.773 / 0.755 V, Vds 1.300 /
1.283 / 1.264 V), and gated (Vgd and Vds 1.556 / 1.561 V at fast, reset, as before).

## Every state at every corner (injection code 32, commit 3656685)

`python3 benches/blocks/stress_tb.py --corner tt`, `--corner slow`, `--corner fast` at commit
3656685 (the netlists of c665453: later commits change their headers only; the stress bench
is c665453's), one run folder a
corner, 5.6 / 4.5 / 4.9 core-minutes (tt / slow / fast; user + sys as the bench prints it),
2026-12-21; schematic, cap_bank extracted. The bench runs all five states at every corner,
the quadrature-injection mode's locked state (locked_qinj) included. Columns as in the table of
d81503a below: tank peak, the largest of the four tank nodes over the state's windows; devices
over, devices with any pair above 1.6 V; the injection pair's (the I pair's) largest Vgs / Vgd
/ Vds / Vgb / Vdb.

| corner | state | tank peak | devices over | over the rating, apart from the tank devices' Vdb and Vgb at the tank peak | injection pair Vgs / Vgd / Vds / Vgb / Vdb | largest Vgs, Vgd, Vds or Vsb within the rating |
|---|---|---|---|---|---|---|
| tt | reset | 1.632 V | 16 | none | 0.020 / 1.257 / 1.263 / 0.388 / **1.632** | bank off switch: Vsb 1.441 V |
| tt | band_search | 1.671 V | 20 | bank bit 0's PMOS pull-up (xbank_i.xm31): Vds, Vdb up to **1.688 V** | 0.012 / 1.308 / 1.303 / 0.381 / **1.671** | bank off switch: Vgd 1.579 V |
| tt | locked | 1.756 V | 16 | none | 0.846 / 0.757 / 1.214 / 1.388 / **1.756** | bank off switch: Vsb 1.508 V |
| tt | lor | 1.672 V | 16 | none | 0.014 / 1.303 / 1.303 / 0.383 / **1.672** | bank off switch: Vgs 1.469 V |
| tt | locked_qinj | 1.722 V | 16 | none | 0.759 / 0.633 / 1.192 / 1.289 / **1.722** | bank off switch: Vgd 1.490 V |
| slow | reset | 1.365 V | 0 | none | 0.020 / 1.022 / 1.012 / 0.373 / 1.365 | bank off switch: Vgs 1.276 V |
| slow | band_search | 1.661 V | 20 | bank bit 0's PMOS pull-up (xbank_q.xm31): Vds, Vdb up to **1.651 V** | 0.012 / 1.309 / 1.308 / 0.364 / **1.661** | bank off switch: Vgd 1.548 V |
| slow | locked | 1.708 V | 16 | none | 0.850 / 0.761 / 1.241 / 1.314 / **1.708** | bank off switch: Vsb 1.473 V |
| slow | lor | 1.661 V | 16 | none | 0.019 / 1.305 / 1.308 / 0.372 / **1.661** | bank off switch: Vds 1.521 V |
| slow | locked_qinj | 1.677 V | 16 | none | 0.743 / 0.633 / 1.208 / 1.206 / **1.671** | bank off switch: Vgd 1.457 V |
| fast | reset | **1.948 V** | 83 | bank off switch (xbank_i.xm11, xbank_i.xm13, xbank_i.xm14): Vgd, Vds, Vdb, Vsb, Vgs up to **1.625 V** | 0.021 / 1.556 / 1.561 / 0.408 / **1.948** | the gated pairs (I and Q): Vds 1.561 V |
| fast | band_search | 1.676 V | 20 | bank bit 0's PMOS pull-up (xbank_q.xm31): Vds, Vdb up to **1.694 V** | 0.009 / 1.289 / 1.289 / 0.392 / **1.676** | bank off switch: Vgs 1.485 V |
| fast | locked | 1.800 V | 16 | none | 0.830 / 0.736 / 1.182 / 1.449 / **1.800** | bank off switch: Vsb 1.536 V |
| fast | lor | 1.676 V | 16 | none | 0.011 / 1.290 / 1.289 / 0.398 / **1.676** | bank off switch: Vsb 1.478 V |
| fast | locked_qinj | 1.770 V | 16 | none | 0.761 / 0.625 / 1.169 / 1.364 / **1.770** | bank off switch: Vsb 1.522 V |

Every state settled (the largest move of a window's tank peak between its halves: 1.3 mV). The
figures agree with the runs of the same bench at 45eee90 (the same netlists) that
analog/inj_pair.spice's header cites (the gated pairs' largest Vgd and Vds 1.556 / 1.561 V at
fast, reset, the tank at 1.948 V; 1.308 / 1.309 V at tt / slow in band search; the centre run's
figures below). Against d81503a (the table below): the gated pair's largest Vgd at fast, reset,
1.556 V (1.578); the tank peaks within 10 mV (locked at slow 1.708 against 1.718 V); at fast,
reset, the chain's and the Q dummy's buffers now within the rating (Vgb 1.598 / 1.599 V
against 1.601 / 1.600), and 83 devices over (87). The quadrature-injection mode's locked state
peaks at 1.722 / 1.677 / 1.770 V (tt / slow / fast; 1.706 V at tt at 6f5119f), on the same 16
tank devices.

**Still over the rating** (the table, and unchanged in kind from d81503a): the tank devices'
Vdb and Vgb at the tank's peak vdd + A in every state at every corner but slow at reset (16
devices: the core, the coupling pairs, both injection pairs, both peak detectors' followers):
1.632 / 1.365 (within) / **1.948 V** at reset, 1.671 / 1.661 / 1.676 V in band search, **1.756**
/ 1.708 / **1.800 V** locked, 1.672 / 1.661 / 1.676 V in loss of reference, 1.722 / 1.677 /
1.770 V locked in the quadrature-injection mode (tt / slow / fast); bank bit 0's PMOS pull-up
across a band-search code step, Vds and Vdb 1.688 / 1.651 / 1.694 V; at fast, reset, the bank's
off switches up to 1.625 V. Section The tank's own peaks has what would bring them within it;
none of it is done.

## History: every state at every corner (commit d81503a: the pair on the pins, gated at 0.3 vdd, 64 um short)

`python3 benches/blocks/stress_tb.py --corner tt`, `--corner slow`, `--corner fast` at commit
d81503a (the gated pair at 0.3 vdd, its gates at vdd while injecting), one run folder a corner,
4.7 / 4.2 / 4.7 core-minutes (tt / slow / fast; user + sys as the bench prints it). Tank peak:
the largest of the four tank nodes over the state's windows. Devices over: devices with any
pair above 1.6 V. Tank devices: the cross-coupled core (4), the coupling pairs (4), the
injection pair (2) and its dummy (2), both peak detectors' followers (4); on each of these a
terminal on the tank node meets the bulk at vss: Vdb of the core, coupling, injection and dummy
devices, Vgb of the core's gates and of the followers, all at the tank peak. Injection pair:
its largest Vgs / Vgd / Vds / Vgb / Vdb.

| corner | state | tank peak | devices over | over the rating, apart from the tank devices' Vdb and Vgb at the tank peak | injection pair Vgs / Vgd / Vds / Vgb / Vdb | largest Vgs, Vgd, Vds or Vsb within the rating |
|---|---|---|---|---|---|---|
| tt | reset | 1.632 V | 16 | none | 0.024 / 1.287 / 1.263 / 0.393 / **1.632** | bank off switch: Vsb 1.441 V |
| tt | band_search | 1.671 V | 20 | bank bit 0's PMOS pull-up (xbank_i.xm31) across the code step: Vds and Vdb **1.687 V** | 0.026 / 1.296 / 1.302 / 0.395 / **1.670** | bank off switch: Vgd 1.579 V |
| tt | locked | 1.759 V | 16 | none | 0.824 / 0.731 / 1.218 / 1.372 / **1.759** | bank off switch: Vsb 1.510 V |
| tt | lor | 1.672 V | 16 | none | 0.003 / 1.303 / 1.303 / 0.372 / **1.672** | bank off switch: Vgs 1.469 V |
| slow | reset | 1.368 V | 0 | none | 0.039 / 1.026 / 1.015 / 0.392 / 1.368 | bank off switch: Vgs 1.277 V |
| slow | band_search | 1.661 V | 20 | bank bit 0's PMOS pull-up (xbank_q.xm31) across the code step: Vds and Vdb **1.651 V** | 0.042 / 1.307 / 1.307 / 0.395 / **1.660** | bank off switch: Vgd 1.547 V |
| slow | locked | 1.718 V | 16 | none | 0.847 / 0.767 / 1.252 / 1.316 / **1.718** | bank off switch: Vsb 1.478 V |
| slow | lor | 1.662 V | 16 | none | 0.003 / 1.309 / 1.310 / 0.356 / **1.662** | bank bit 0's pull-up: Vds 1.521 V |
| fast | reset | **1.950 V** | 87 | the bank's off switches and their dummies: Vgd, Vds, Vdb, Vsb, Vgs up to **1.627 V** (xbank_i.xm11, xm13, xm14); the chain's buffer and the Q dummy buffer: Vgb **1.601 / 1.600 V** | 0.016 / 1.578 / 1.563 / 0.403 / **1.950** | the gated injection pair: Vgd 1.578 V |
| fast | band_search | 1.676 V | 20 | bank bit 0's PMOS pull-up (xbank_q.xm31) across the code step: Vds and Vdb **1.694 V** | 0.018 / 1.294 / 1.288 / 0.406 / **1.675** | bank off switch: Vgs 1.485 V |
| fast | locked | 1.801 V | 16 | none | 0.804 / 0.698 / 1.189 / 1.425 / **1.801** | bank off switch: Vsb 1.537 V |
| fast | lor | 1.677 V | 16 | none | 0.002 / 1.290 / 1.289 / 0.390 / **1.677** | bank off switch: Vsb 1.478 V |
| tt | locked_qinj | 1.706 V | 16 | none | the tank peak on Vdb of the core, coupling, both injection pairs and Vgb of the peak detectors' followers (**1.706 V**); everything else at most 1.272 V | - |

Every state settled (the largest move of a window's tank peak between its halves: 1.7 mV). The
locked peak is the I tank's: the injection lifts its amplitude over the gated one (the Q tank's
dummy pair's Vdb, on the Q tank, is 1.692 / 1.669 / 1.711 V). The bank's bit 0 is the only cell
that steps in these decks; the other cells' steps were not simulated (their pull-ups are the
same devices on larger capacitors; not known whether they stay lower).

## The kit's own check, and where it cannot serve

The same simulations set `.param SWSOA=1` after the model lines; the bench tallies the lines
that the kit's models print (`PSP103VA: Vdb=1.8 has exceeded Vdb_max=1.6`, naming the device)
per device and pair, split into the operating points and the transients, and prints the largest
of each as comment lines (kit_soa_...). It agrees with the node voltages where both look at the
same thing (at tt, locked: the kit's largest Vdb 1.762 V at xosc.xmci2 and Vgb 1.762 V at
xosc.xmi2 over the whole runs, the windows' 1.759 V at the same devices; band search: bit 0's
pull-up at 1.687 V in both; at fast, reset: 1.951 V against the windows' 1.950 V, and 88
devices against 87; its 1.819 V on bank bit 0's pull-down there is the deck's change of bit 0
at the reset amplitude, which the IP does not make (the amplitude loop runs before band search)
and which the reset windows leave out). It cannot serve as the figure:
- the operating point: every Newton iterate of every operating point prints, and its iterates
  print values of tens to hundreds of volts (51 to 593 V at these decks) on devices that sit
  well within the rating once solved; each analysis after ngspice's `reset` starts with one
  too;
- the transients: it prints over the whole run, start-up from the kick, the clock's start and
  the lock transient included, and at every evaluation, rejected time steps and Newton iterates
  included, so it cannot be held to a settled state's window;
- it prints only past a limit: a device within its rating gets no figure, and no margin can be
  read from it;
- it names the device and the pair but not the time, so a state cannot be told from another
  within one run.

Where the kit printed something that the windows did not hold, the windows were wrong: its
transients found bank bit 0's PMOS pull-up at 1.687 V Vds during band search at tt, which the
first form of the bench, with windows at each code only, missed; the band-search code step is
now a window of its own.

## The injection pair gated (analog/inj_pair.spice)

The present gated state (commit c665453): the gates and the tail held at 0.3 vdd by a switched
rhigh divider (as since d81503a), the pair's ppf_buf off (its tail switch on the same enable,
so that the gates see almost no clock), and the short switch MSH between the gates 8 um
(sg13_lv_nmos w=8u l=0.13u ng=4). The stress figures from the runs of the present design
above (`python3 benches/blocks/stress_tb.py --corner C`, commit 3656685, the netlists of
c665453); the drive and feed-through from `python3 benches/blocks/inj_tb.py --corner tt slow
fast` at commit 45eee90 (analog/inj_pair.spice's header; schematic, cap_bank extracted):

| figure | tt | slow | fast |
|---|---|---|---|
| gated bias (the tail in inj_tb's gated run) | 0.369 V | 0.353 V | 0.387 V |
| gated I pair, largest Vgd, reset / band search / loss of reference | 1.257 / 1.308 / 1.303 V | 1.022 / 1.309 / 1.305 V | **1.556** / 1.289 / 1.290 V |
| gated I pair, largest Vds, the same | 1.263 / 1.303 / 1.303 V | 1.012 / 1.308 / 1.308 V | **1.561** / 1.289 / 1.289 V |
| the gated Q pair (base mode), largest Vgs, Vgd, Vds or Vsb, the same states | 1.263 / 1.306 / 1.303 V | 1.141 / 1.309 / 1.308 V | **1.561** / 1.291 / 1.290 V |
| the gating devices (MSH, MTC, MBP, MBN, the inverter), largest of any pair in the gated states | 1.202 V | 1.142 V | 1.262 V |
| feed-through with en low, code 32, % of code 32's injection (inj_tb, the buffer off) | 0.384 % | 0.538 % | 0.283 % |
| injection's first harmonic, code 32, drains at vdd (inj_tb, behind the buffer) | 1.110 mA | 1.000 mA | 1.241 mA |

Every terminal pair of both gated pairs and their gating devices stays within 1.6 V in every
gated state at every corner, the closest at fast, reset (Vds 1.561 V against a tank peak of
1.948 V); their Vdb is the tank's (the table above). While injecting, MSH (its gate at vss, its
channel at the gates' vdd bias plus the clock's swing) sees at most 1.388 / 1.314 / 1.449 V
(locked, tt / slow / fast). With the buffer off, the 8 um short holds the feed-through under a
third of what the 64 um short held with the clock on the gated pair's gates (1.15 / 1.87 / 0.72 %
at d81503a, below), and its smaller junctions
leave the gates 0.448 / 0.412 / 0.451 V of the clock at code 32 against 0.350 / 0.318 / 0.357 V
with 64 um behind the same buffer (the sweep at 5dfbb9b; analog/inj_pair.spice, section Sizes).

**History** (commit d81503a, the pair on the pins): with en low the pair's gates had been pulled
to vss (and its tail left floating) while its drains sit on the I tank at up to vdd + A. The
gated state of d81503a: the gates and the tail held at 0.3 vdd by a switched rhigh divider, the
short switch between the gates 64 um (was 24 um). Its figures then:

| figure | tt | slow | fast |
|---|---|---|---|
| gated bias (the tail in inj_tb's gated run) | 0.369 V | 0.353 V | 0.387 V |
| gated pair, largest Vgd, reset / band search / loss of reference | 1.287 / 1.296 / 1.303 V | 1.026 / 1.307 / 1.309 V | **1.578** / 1.294 / 1.290 V |
| gated pair, largest Vds, the same | 1.263 / 1.302 / 1.303 V | 1.015 / 1.307 / 1.310 V | 1.563 / 1.288 / 1.289 V |
| before (a1e033e, gates at vss): largest Vgd at reset | - | - | **1.968 V** (over) |
| feed-through with en low, code 32, % of code 32's injection (inj_tb) | 1.146 % (1.08) | 1.873 % (1.66) | 0.717 % (0.76) |
| injection's first harmonic, code 32, drains at vdd (inj_tb) | 1.029 mA (1.068) | 0.973 mA (1.016) | 1.138 mA (1.181) |

The "before" figure: the stress bench at d81503a's bench code, with the leaf netlist of
a1e033e's inj_pair (`SIGNOFF_NETLIST=... python3 benches/blocks/stress_tb.py --corner fast
--states reset band_search`; its band-search figures were from a form of the bench that counted
the reset deck's code step in band search and are not used); about 1.63 / 1.68 / 1.71 V at slow
/ tt / fast in band search and loss of reference (the tank's gated peak). Feed-through: inj_tb
`--corner tt slow fast` at d81503a; in brackets the figures before. Vgd of the gated pair is
then within 1.6 V in every state at every corner, the closest fast at reset (1.578 V against a
tank peak of 1.950 V); its Vdb is the tank's (the table of d81503a above).

The gated pull. The lock bench's lean deck measures it (docs/results/lock.md, section The gated
pull): `IRESCLK_CORNER=tt python3 -c 'import sys; sys.path.insert(0, "benches"); import lock; r
= lock.lean_measure(sys.argv[1], 1.2, -1, 13, 30, t_step=1 / 7e9 / 40); print(r["gated_pull"])'
FOLDER` (the lock bench's step 1 with the band-search code 13 and the amplitude code 30 given,
preset -1, 40 steps a period, as the lock bench takes it), one run folder a run, the leaf
netlist of the commit named (for a1e033e's pair, through SIGNOFF_NETLIST):

| pair | feed-through at tt | gated pull, at most, codes 12 / 13 / 14 | codes 12 / 13 / 14 from the clock, clock held |
|---|---|---|---|
| a1e033e (gates at vss, 24 um short) | 1.08 % | 0.845 / 0.825 / 0.842 MHz | +37.11 / +5.07 / -21.04 MHz |
| 9b8a75e (0.28 vdd, 64 um) | 1.044 % | 0.780 / 0.767 / 0.787 MHz | +35.16 / +3.11 / -23.02 MHz |
| d81503a (0.3 vdd, 64 um; the design of that time) | 1.146 % | **0.856 / 0.842 / 0.864 MHz** | **+35.03 / +2.99 / -23.15 MHz** |

The pull follows the feed-through: 0.86 MHz at most at tt, 2 % over the pair before (0.85 in
the CI run of 460a20c). The new gated state also lowers the gated free-running frequency by
about 2.1 MHz (the same lean deck, the pair the only change): the gated pair's tail is now held
at the gates' bias through MTC and CBG instead of floating, and its gates sit at 0.3 vdd; the
drains see a little more capacitance, about 0.06 % of the tank's (an estimate from the shift).
It holds only while gated. So the code that ends band search at tt, 13, runs 2.99 MHz above the
clock instead of 5.07: 3.5 times the pull (6.1 before), still too little pull to move its
decision. At slow and fast, the same call with the band-search code of the CI run of 460a20c
and preset +1 (`IRESCLK_CORNER=slow`, code 4, amplitude code 57; `IRESCLK_CORNER=fast`, code
22, amplitude code 15), commit d81503a; in brackets the CI run's figures (its lean deck, at
460a20c; the pair before was not run on this deck at these corners):

| corner | gated pull, at most, band-search code / the next | the two codes from the clock, clock held |
|---|---|---|
| slow | 1.273 / 1.164 MHz (1.17 / 1.07) | +30.05 / -6.16 MHz (+32.0 / -4.4) |
| fast | 0.684 / 0.655 MHz (0.79 / 0.76) | +8.89 / -13.67 MHz (+11.3 / -11.3) |

The gated frequencies fall by about 2 MHz at these corners too. The code nearest the clock
stays 3.5 / 5.3 / 13 times the pull away from it (tt / slow / fast): band search's decisions
do not move.

The lock bench itself was not run on d81503a (about 30 minutes a run).

On the present design (the buffer off while its pair is gated, 8 um short) the gated pull is
smaller: the lock bench at slow, preset -1 (`SIGNOFF_PRESET=-1 signoff sim signoff/iresclk.toml
lock --corner slow --at preset=-1 --at qinj=0 -j 1`, commit 45eee90; schematic, cap_bank
extracted; its lean deck, 50 steps a period) read 0.479 / 0.517 / 0.474 MHz at codes 3 / 4 / 5,
against 1.09 / 1.17 / 1.07 MHz in the CI run of 460a20c (the pair on the pins, 24 um short; the
lean deck then at 40 steps a period). The
lean deck was not run for the gated pull at tt and fast on this design.

## The injection pair locked: triode, tail, load

At the centre of the lock range the conducting device's gate is at its peak (vdd plus the
clock's share at the gate) while its drain is at the tank's trough (vdd - A): Vgd exceeds Vth
and the device leaves saturation. Measured on the locked deck (the quadrature bench's,
injection on at code 32), the stress bench's centre run: the incoming clock at the free-running
frequency of run A (injection gated), the last 1 ns; triode where the model's own Vds < vdss
while the device carries over 5 % of its peak current; the I tank's load as the fundamental of
ids(MA) - ids(MB), halved, against that of v(i_p) - v(i_n) (the pair draws ids(MA) from i_p;
the differential port's admittance, as benches/blocks/inj_tb.py takes it).

On the present design (the pair behind its ppf_buf, the 8 um short, gates at vdd while
injecting): the centre runs of `python3 benches/blocks/stress_tb.py --corner C` at commit
3656685 (the netlists of c665453; the same figures as the runs at 45eee90 that
analog/inj_pair.spice's header cites); the drains-held figure from `python3
benches/blocks/inj_tb.py --corner tt slow fast` at 45eee90:

| figure | tt | slow | fast |
|---|---|---|---|
| tail, lowest | 0.535 V | 0.465 V | 0.600 V |
| Vgd, highest (MA / MB) | 0.752 / 0.751 V | 0.762 / 0.761 V | 0.729 / 0.728 V |
| time in triode while conducting, of the cycle (MA / MB) | 24.9 / 24.9 % | 26.9 / 26.9 % | 25.0 / 25.0 % |
| charge carried in triode (MA / MB) | 42.6 / 42.8 % | 41.0 / 41.0 % | 44.0 / 44.0 % |
| fundamental of ids(MA) - ids(MB) | **0.754 mA** | **0.535 mA** | **0.920 mA** |
| the same with the drains held at vdd (inj_tb, code 32, behind the buffer) | 1.110 mA | 1.000 mA | 1.241 mA |
| tank voltage, fundamental, peak differential | 1.138 V | 1.175 V | 1.099 V |
| current against voltage | -148.0 deg | -153.7 deg | -145.9 deg |
| the I tank's load: G / C (differential) | -0.281 mS / -4.00 fF | -0.204 mS / -2.30 fF | -0.347 mS / -5.35 fF |

The fundamental on the locked tank is 32 / 46 / 26 % below the drains-held figure. Against the
pair on the pins (the table below) it is 1 % lower at tt and 4 % higher at fast, but 15 % lower
at slow (0.535 against 0.629 mA), where the drains-held figure is 3 % higher (1.000 against
0.973 mA): the drive through the buffer loses more on the locked tank at slow; the cause was not
analysed further. The bank bench's lock range at slow follows it (72.56 MHz at c665453 against
75.99 MHz with the pair on the pins).

History: the pair on the pins, gates at vdd while injecting (commit 9b8a75e at tt and slow,
the same pair with the body of 9b8a75e at fast; the tt run made again at d81503a gave the same
figures to the fourth digit: its en-high circuit is the same):

| figure | tt | slow | fast |
|---|---|---|---|
| tail, lowest | 0.538 V | 0.463 V | 0.604 V |
| Vgd, highest (MA / MB) | 0.728 / 0.728 V | 0.767 / 0.768 V | 0.691 / 0.691 V |
| time in triode while conducting, of the cycle (MA / MB) | 24.9 / 24.8 % | 26.7 / 26.7 % | 24.9 / 24.9 % |
| charge carried in triode (MA / MB) | 41.0 / 40.8 % | 41.3 / 41.2 % | 42.1 / 42.0 % |
| fundamental of ids(MA) - ids(MB) | 0.763 mA | 0.629 mA | 0.886 mA |
| the same with the drains held at vdd (inj_tb, code 32) | 1.029 mA | 0.973 mA | 1.138 mA |
| tank voltage, fundamental, peak differential | 1.138 V | 1.191 V | 1.094 V |
| current against voltage | -145.7 deg | -151.3 deg | -144.4 deg |
| the I tank's load: G / C (differential) | -0.277 mS / -4.29 fF | -0.232 mS / -2.89 fF | -0.329 mS / -5.38 fF |

G is negative: the pair delivers power into the tank (the injection), as -3.6 / -4.3 / -3.0
kohm in parallel with it; C is the quadrature part's pull on the frequency. The triode share is
large (about a quarter of the cycle, two fifths of the charge) and the fundamental on the tank
is 26 / 35 / 22 % below the drains-held figure, the tail staying 0.46 V up or more.

Re-bias tried (commit 0b87536, the gates at 0.85 vdd while injecting from a tap of one rhigh
string, 1.020 V at tt read in the run): at the centre, same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| tail, lowest | 0.397 V | 0.343 V | 0.451 V |
| Vgd, highest | 0.561 V | 0.611 V | 0.513 V |
| time in triode / charge in triode | 13.0 / 24.8 % | 18.9 / 34.6 % | 7.9 / 15.2 % |
| fundamental of ids(MA) - ids(MB) | 0.831 mA (+8.9 %) | 0.733 mA (+16.5 %) | 0.942 mA (+6.3 %) |
| inj_dac at code 32, drains held at vdd (inj_tb) | - | 0.733 mA (0.769 at vdd) | - |

But the lock range, which the bank bench measures at the edges of lock, fell: at tt (`signoff
sim signoff/iresclk.toml bank --corner tt -j 1`) the half lock range went from 82.74 MHz (gates
at vdd, commit 9b8a75e) to 75.97 MHz (0.85 vdd, 0b87536), bank_step from 0.4106 to 0.4473. At
the lock's edges the tank's phase against the clock is some 90 degrees from the centre's, the
drain's trough no longer meets the gate's peak, and what the lower bias costs there (0.15 V of
the tail, inj_dac's headroom) is not paid back. The gates went back to vdd (d81503a): the
triode share at the centre is measured and stated, and it does not set a row; the lock range is
the row's, and it is the wider with the gates at vdd.

History: the base mode's rows with the gated pair of d81503a and 9b8a75e (the pair on the pins,
64 um short, gates at vdd while injecting). On the present design the bank bench at c665453
gives a half lock range of 91.35 / 72.56 / 109.83 MHz, bank_step 0.3751 / 0.5385 / 0.2796, spare
codes 13 / 9, 22 / 1, 3 / 18 (docs/results/bank.md, last section), and the lock bench's runs
are in docs/results/lock.md (section The injection path with the buffers' tail switches).
- bank (`signoff sim signoff/iresclk.toml bank --corner C -j 1`, commit 9b8a75e): tt codes
  below / above the band 13 / 9, half lock range 82.74 MHz (smallest of codes 9, 13, 18),
  largest in-band gap 33.97 MHz, bank_step 0.4106; slow 22 / 1, 71.34 MHz (codes 1, 5, 9),
  38.51 MHz, 0.5398; fast (the pair of d81503a) 3 / 18, 98.85 MHz (codes 18, 23, 28), 30.45
  MHz, 0.3081. Before (docs/results/bank.md, the runs on the present design): tt 13 / 9, 90.45
  MHz, 34.03 MHz, 0.3762; slow 22 / 1, 75.99 MHz, 38.47 MHz, 0.5063; fast 3 / 18, 106.68 MHz,
  30.46 MHz, 0.2856. The lock range is 8.5 / 6.1 / 7.3 % narrower: the short switch's larger
  junctions on the gates (64 um against 24 um) take a share of the clock's swing at the gates
  (0.70 of the source's against 0.78, by the capacitive division, an estimate). Every bank row
  stays met.
- quadrature (the row out of reach; design runs at nominal, no mismatch, `python3
  benches/quadrature.py --corner tt`, commit d81503a, and the same with a1e033e's inj_pair
  through SIGNOFF_NETLIST): phase_error_deg 4.809 (4.430 before); +half step 3.980 (4.405),
  -half step -4.805 (-4.302) (lead_error_plus_deg, lead_error_minus_deg); run A's gated
  free-running frequency 7.00473 GHz (7.00687), the step 32.25 MHz in both. The mean of the two
  signs is unchanged (4.39 against 4.35 degrees): the bench detunes by half a step from the
  gated frequency, which the new gated state lowers by 2.1 MHz (the gated pull's table), while
  the locked runs see the enabled pair as before; against what the locked runs see, one
  detuning is then 2.1 MHz smaller and the other 2.1 MHz larger than with the pair before (of
  16.1 MHz, half the step), and the larger gives the larger error. So the row's figure (5.647 /
  6.294 / 4.53 degrees under mismatch in the CI run of 460a20c) is expected to rise by about
  0.4 degree at tt; not run under mismatch. The cause is the gates' gated level (0.3 vdd
  instead of vss: Vgd -0.83 V instead of -1.2 V at the tank's mean, a little more gate-drain
  capacitance), which the rating asks for.
- osc (`signoff sim signoff/iresclk.toml osc --corner slow -j 1`, the pair of d81503a, the
  gated pair on the I tank and its dummy on Q in every start-up): coupling_ratio 0.3719,
  wrong-mode and failed start-ups 0 and 0 of 8 at slow (0.3719, 0 and 0 in the CI run of
  460a20c); tt and fast not run.
- lock rows, spur and power: not run (the lock bench takes about 30 minutes a run). The gated
  divider draws 9 uA from vdd only while gated, nothing while injecting.

## The tank's own peaks: over the rating, and what would bring them within it

**Not brought within the rating in this time.** Every device with a terminal on a tank node and
its bulk at vss sees the tank's peak, vdd + A, between those two terminals: Vdb of the core,
coupling, injection and dummy devices, Vgb of the core's gates and of the peak detectors'
followers. Over the kit's 1.6 V (VDB_MAX, VGB_MAX), from the table of the present design
(`python3 benches/blocks/stress_tb.py --corner C`, commit 3656685, the netlists of c665453;
schematic, cap_bank extracted); in brackets the runs of d81503a:

| state | tt | slow | fast |
|---|---|---|---|
| reset (amplitude code 28) | 1.632 V (1.632) | 1.365 V, within (1.368) | **1.948 V** (1.950) |
| band search (code in use) | 1.671 V (1.671) | 1.661 V (1.661) | 1.676 V (1.676) |
| locked (I tank) | **1.756 V** (1.759) | 1.708 V (1.718) | **1.800 V** (1.801) |
| loss of reference | 1.672 V (1.672) | 1.661 V (1.662) | 1.676 V (1.677) |
| locked, the quadrature-injection mode | 1.722 V (1.706 at 6f5119f) | 1.677 V (not run before) | 1.770 V (not run before) |

the devices: xosc.xmi1/xmi2/xmq1/xmq2 (Vdb, Vgb), xosc.xmci1/xmci2/xmcq1/xmcq2 (Vdb),
xinj.xma/xmb and xinjq.xma/xmb (Vdb), xpki/xpkq.xmfa/xmfb (Vgb). At fast at reset also the
bank's off switches (up to 1.625 V on five pairs; 1.627 at d81503a); the chain's and Q dummy's
buffers, over at d81503a (Vgb 1.601 / 1.600 V), are now within by 2 mV (1.598 / 1.599 V). In
band search at every corner also bank bit 0's PMOS pull-up across the code step (Vds and Vdb
1.688 / 1.651 / 1.694 V at tt / slow / fast). The injection path's change moved none of these
by more than 10 mV: they are the tank's amplitude, which the amplitude loop sets.

What each way named for it would do (analysis; nothing of it was run, and the amplitude target
and the core's bias are unchanged):
- A per-corner ceiling on the amplitude code. The logic cannot tell the corner; its one ceiling
  (dlf_amp's AMP_MAX_CODE) holds for every corner, and the slow corner's loop settles at 57. At
  the codes in use the amplitude loop, not the code, sets A: the gated peaks are 1.66 to 1.68 V
  at every corner at codes 30 / 57 / 15, and a ceiling at or above 57 changes none of them. It
  could only cut the reset state (code 28, 1.950 V at fast): fast's peak is 1.676 V already at
  its code in use, 15, so a reset code that keeps fast within 1.6 V lies below 15, where the
  slow corner's start-up is not known (start-ups at the reset codes are the startup row's; not
  run).
- A lower amplitude target. The loop holds the gated single-ended amplitude at about 0.47 /
  0.52 / 0.42 V (tt / slow / fast: peak less vdd), and injection lifts the I tank by a further
  0.09 / 0.06 / 0.13 V. For every state within 1.6 V the locked peak must stay under 1.6 V: the
  gated amplitude at most about 0.31 / 0.40 / 0.21 V, a quarter to a half less. vref_pk follows
  vdd (bias_cgm: vref_pk = sr + (vdd - sr) RB / (RT + RB)), so the peak vdd + A rises with the
  supply; a reference that holds the tank's absolute peak instead (vref_pk from a
  supply-independent level) would give the same margin at every corner with the least cut at
  slow. Its cost: lower swing into the chain's and the monitor's buffers, a smaller oscillator
  signal against its noise, and a relatively stronger injection (a wider lock range); the rows
  that would need their benches again: bank, lock, quadrature, monitor, osc, model (jitter) and
  compare, at every corner.
- A tank biased lower (the coils' centre tap below vdd). The conducting core device's drain
  trough (vdd - A, 0.64 V at tt locked) already meets the top of its tail node's swing (about
  0.63 V at tt, reset): a lower tank bias puts the core in triode over more of the cycle and
  the amplitude falls with it, so it is the same trade as a lower target, with a series device
  in the supply as well.

Proposal: hold the tank's absolute peak (vdd + A) at about 1.5 V gated, from a
supply-independent reference for the peak detector's comparator, and lower the reset amplitude
code to what that peak allows at fast; then run the rows named above. Until then the rating is
not met on the tank at any corner.

Bank bit 0's pull-up across a code step is the bank's (its switch node swings below vss as the
switch opens); not pursued here.

## Commands and runs

Every run of this page, outside signoff, 2026-12-21, schematic with the drawn bank extracted
(each bench's first line says "schematic, cap_bank extracted"):

| what | command | commit |
|---|---|---|
| **the present design**: every state (locked_qinj included), every corner, and the locked centre run | `python3 benches/blocks/stress_tb.py --corner tt` (and slow, fast), one run folder a corner | 3656685 (the netlists of c665453); the same bench at 45eee90 for analog/inj_pair.spice's header, the same figures |
| the present design: feed-through, injection current, the pair's load behind its buffer | `python3 benches/blocks/inj_tb.py --corner tt slow fast` | 45eee90 |
| the present design: the short switch's width (8 to 32 um) behind the gated buffer | `python3 benches/blocks/inj_tb.py --no-load` on copies of the leaf netlist with MSH at each width | the tree of c665453 (64 um behind the running buffer: 5dfbb9b) |
| the present design: the gated pull at slow | `SIGNOFF_PRESET=-1 signoff sim signoff/iresclk.toml lock --corner slow --at preset=-1 --at qinj=0 -j 1` | 45eee90 |
| the present design: bank rows | `signoff sim signoff/iresclk.toml bank --corner C -j 1` | c665453 |
| history: every state, every corner (the table of d81503a) | `python3 benches/blocks/stress_tb.py --corner tt` (and slow, fast) | d81503a |
| the gated pair before (fast, reset) | `SIGNOFF_NETLIST=CELLS python3 benches/blocks/stress_tb.py --corner fast --states reset band_search`, CELLS the leaf netlist with a1e033e's inj_pair | bench of 0b87536, pair of a1e033e |
| locked, the centre run, gates at vdd | `python3 benches/blocks/stress_tb.py --corner tt` (slow, fast) | 9b8a75e (tt, slow); fast with 9b8a75e's pair at 0b87536's bench; tt again at d81503a, the same figures |
| locked, the centre run, gates at 0.85 vdd | `python3 benches/blocks/stress_tb.py --corner tt --states locked` (slow); fast in a whole run | 0b87536 |
| feed-through, injection current, the pair's load | `python3 benches/blocks/inj_tb.py --corner tt slow fast` | d81503a (0.3 vdd; made twice, the same figures); 9b8a75e (0.28 vdd); `--corner slow` at 0b87536 |
| quadrature, nominal | `python3 benches/quadrature.py --corner tt` | d81503a; a1e033e's pair |
| start-ups and coupling ratio | `signoff sim signoff/iresclk.toml osc --corner slow -j 1` | d81503a's pair |
| short switch width and gated bias, sizing | inj_tb's current deck with variants of the pair (a design script, not kept) | on a1e033e |
| bank rows | `signoff sim signoff/iresclk.toml bank --corner tt -j 1` (slow, fast) | 9b8a75e (tt, slow); d81503a's pair (fast); 0b87536 (tt) |
| gated pull | the lean-deck call above | 9b8a75e; d81503a; a1e033e's pair |

Not run on the present design: the quadrature bench (under mismatch or at nominal), the osc
and monitor benches, the stress of the bank's other cells across a code step, the lean deck's
gated pull at tt and fast. History, not run on d81503a: the lock bench, the quadrature bench
under mismatch, the osc bench at tt and fast, the monitor bench; the quadrature-injection
mode's locked state at tt then: `python3 benches/blocks/stress_tb.py --corner tt --states
locked_qinj` at 6f5119f (the design after the mode's injection path, bias_cgm's composites and
the pair of d81503a), 2026-12-21, 2.5 core-minutes: tank peak 1.706 V, 16 devices over, the same
groups as the base mode's locked state (1.759 V at d81503a).
