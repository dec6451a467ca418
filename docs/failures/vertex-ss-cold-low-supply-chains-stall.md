# At ss, 1.14 V, -40 C the divider chains did not divide: cml2cmos's self-biased inverters had no gain there

**Seen.** `IRESCLK_CORNER=slow SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 python3 benches/lock.py --preset P`
(P = -1 and +1) at 2ddb4d4, 2026-12-22, schematic, cap_bank extracted: "no clk_ctl edge in
30 ns: the chain did not start". The oscillator ran, but in 30 ns fb rose once and ref once,
where a dividing chain rises every 4.57 ns. The chains' block bench (div_tb) divided at the
same point: it feeds the chains from a diode-connected unit on an ideal 50 uA in place of
bias_cgm, and carries fewer of the chains' loads.

**The row that shows it.** benches/chains.py (row chains_divide of signoff/iresclk.toml): both
chains as iresclk_analog wires them, on bias_cgm's ib_cml, with every load of fb, ref, clk_ctl,
ref_tick and the dividers' taps, the package and the on-die decoupling, from the operating point;
wrong or missing periods of each chain's first tspc_div2, fb, ref and clk_ctl over 192 input
cycles at 7.0 GHz. With the converter of c6fb9c2 (`python3 benches/chains.py --corner slow
--vdd 1.14 --temp -40`, the bench of 938dc23 on the sources of c6fb9c2, schematic): 108 wrong or
missing periods; the first tspc_div2s gave 13 (oscillator chain) and 10 (reference chain) of 48
edges, fb 2 and ref 1 of 6, clk_ctl 1 of 3. The twelve crossings of tt, ss and ff with 1.14 and
1.26 V and -40 and 125 C: every other one divided.

**Cause.** The front end's converter, cml2cmos, not the first tspc_div2 and only in part the
bias (scratch runs of 2026-12-23 with the decks of benches/chains.py and a front end of
bias_cgm, cml_buf, cml_div2, cml2cmos and three tspc_div2 on the incoming clock):
- bias_cgm's unit current at ss, 1.14 V, -40 C is 36.2 uA (49.7 uA at the slow corner, 50.1 at
  tt, an .op of bias_cgm alone), so the dividers' swing is lower there (0.40 V pp a side). But
  with a stand-in current in place of bias_cgm the chains still lost periods at 52 uA and
  divided only from about 60 uA; at 7.6 GHz they failed with 60 to 85 uA, and at 7.9 GHz
  with 100 uA.
- The first tspc_div2, clocked from a rail pulse through two inverters, divides at that point
  up to 4.5 GHz (9 GHz in) with a duty cycle of 0.3 to 0.6.
- cml2cmos's first three stages are CMOS inverters self-biased at their threshold. Their current
  is set by how far vdd/2 lies above the threshold voltages: a 3u/6u inverter with its input on
  its output carries 11.9 uA at ss, 1.14 V, -40 C, against 44.4 uA at ss, 1.14 V, 125 C and
  69.0 uA at tt. There each stage passed the 3.5 GHz signal with a gain of about one (the first
  gate 0.32 V pp, each later stage about 0.5 V pp), the NAND's output swung only 0.02 to 0.78 V
  in runs of cycles, and the first tspc_div2 miscounted behind it.

**Fix.** cml2cmos has a stage 0 ahead of the inverters on each input: an NMOS self-biased from
its drain and a PMOS mirrored from a diode on two unit currents of ib (four units in the stage),
both gates AC-coupled from the input. Its current is the mirror's, so its gain holds at ss,
1.14 V, -40 C; its output (some 0.7 V pp at 3.5 GHz) is AC-coupled into the unchanged inverter
chain, which then switches at full swing. The active side takes in_n so that out keeps its
polarity; the dummy side the same on in_p. cml2cmos gained an ib port (from ib_cml). Its DC
current is 0.744 mA at tt (0.5 mA of it stage 0 and its bias; 0.32 mA before, estimated from the
stages' currents in the earlier header). After the fix (`signoff sim signoff/iresclk.toml chains`
at 938dc23, schematic): 0 wrong periods at all twelve crossings; the same deck at the margin
points: 0 wrong at 8.3 GHz (tt), 8.0 and 8.2 GHz (slow), 8.6 GHz (fast; ff, 1.26 V, 125 C),
6.0 GHz (slow, fast, ss 1.14 V -40 C) and 7.7 GHz at ss, 1.14 V, -40 C, which fails at 7.9 GHz:
there the margin over the highest code's frequency is below the project's 1.1 times.

**Tried on the way, at ss, 1.14 V, -40 C (scratch runs), and why not kept:**
- a cml_buf with larger loads between cml_div2 and cml2cmos: 0.39 V pp out, no gain there;
- larger cml_div2 loads (1.5 to 1.9 kohm): the chains still lost periods there, and the slow
  corner lost 8.0 GHz;
- resistor-loaded NMOS common-source stages ahead of the inverters: two of them divided at
  7.0 GHz there, at some 1.3 mA a cell by their load resistors, but stopped the slow corner at
  8.0 GHz;
- an NMOS pair with a PMOS mirror load on ib, its output into an inverter and the NAND: ten
  unit currents divided at 7.0 GHz there and failed at 7.6 GHz, and several sizes found no
  operating point in the chains' deck;
- a stage 0 in place of the first inverter (not ahead of it): its output's duty cycle (0.6 to
  0.7 at the NAND) stopped the slow corner at 7.9 GHz; with the NAND AC-coupled and
  self-biased, the chains' deck found no operating point in 7 of 14 runs;
- stage 0 on three unit currents: 7.5 GHz at ss, 1.14 V, -40 C, failing at 7.7 GHz.

**Why the benches missed it.** div_tb's stand-in current does not follow bias_cgm's cold sag,
and the row's corners (slow at 125 C, fast at -40 C) never put slow devices at -40 C; the
closed loop at that vertex ran outside CI. chains_divide now runs all twelve crossings in CI.
