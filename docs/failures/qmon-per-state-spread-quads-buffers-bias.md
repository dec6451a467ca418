# The quadrature monitor's spread under mismatch: each quad's own offset, the buffers and the bias left after the swap

**Seen.** At tt, one mismatch sample of 16 (draws other than the rows' seeds) read -6 degrees as
-7.58 (1.58 degrees off, the limit 1.5). Its two searches' thresholds sat 3.19 codes below and
0.04 codes above their nominal places: what moved them was in one swap state only, which the
swap cannot remove. The rows' own samples did not show it: monitor_accuracy_tail's 16 samples
read 1.197 degrees at worst, and 40 samples of the kit's fixed seeds at tt (`signoff sim
signoff/iresclk.toml monitor --corner tt --samples 40 --at qerr_deg=-6,0,6` at 4a6c887,
schematic) 1.197 at worst too. A worst-of-N row sees a reading 2.5 sigma out only now and then.

**The row that shows it.** monitor_accuracy_3sigma (signoff/iresclk.toml): the signed error
after the swap (benches/monitor.py's read_offset_deg) over 40 samples at tt, at -6, 0 and +6
degrees, its mean less and plus three standard deviations within -1.5 and +1.5 degrees. On the
design of 4a6c887, from the same 40-sample run: -6 degrees mean +0.148, sd 0.521, so -1.417 /
**+1.712**; 0 degrees -1.283 / +1.264; +6 degrees **-1.726** / +1.336.

**Cause, apportioned with the quads' offsets in.** benches/blocks/qmon_mismatch.py's offset mode
(new): the monitor's front end (bias_cgm, both buffers, qmon_mixer, qmon_avg) with its swap low
then high, the difference of the averaged output between the two states, continuous (no DAC
step), against the mismatch-free front end, over its slope. The kit's mismatch on some blocks
only (mm_ok=0 on the rest), 40 samples at tt (`python3 benches/blocks/qmon_mismatch.py --mode
offset --groups G --seeds 40 --qerr=Q`; degrees rms):

| mismatch on | at 0 degrees | at +6 degrees |
|---|---|---|
| the whole front end | 0.347 | 0.417 |
| the two buffers | 0.296 | 0.299 |
| the mixer | 0.208 | 0.210 |
| quad A alone (its switches) | 0.142 (0.100) | not run |
| quad B alone (its switches) | 0.165 (0.118) | not run |
| the mixer's bias dividers and swap inverter | 0.002 (27 samples) | not run |
| bias_cgm and qmon_avg | not run | 0.219 |

Each quad serves one state, so all of a quad's own mismatch is per-state; so is each buffer's
(the monitor reads the buffers' phase difference). The bias's part grows with the quadrature
error: a single unit diode of bias_cgm sets both buffers' tails, and its mismatch moves the
monitor's gain (some 4 % rms). The full bench's reading spreads more than the front end
(0.521 against 0.417 at +6): its integer codes and the DAC's two thresholds at different codes.

**Fix (the design of this note's commit).**
- qmon_mixer: each quad's bias resistors at four times the area at the same resistance (Rg
  rhigh w=1u l=12u, Rr rppd w=1u l=77u) and its transmission gates at twice (N 4u, P 8u): the
  mixer's part 0.208 -> 0.178 at 0 degrees.
- The monitor's buffers' loads at 4u x 15.2u (four times the area again): the buffers' part
  0.296 -> 0.237, the front end 0.347 -> 0.267 at 0 degrees.
- bias_cgm's ib_mon leg as four units (200 uA at tt): the bias's part at +6 degrees 0.219 ->
  0.144, the front end 0.417 -> 0.314.
- The larger resistors' and loads' capacitance lowered the gain to 1.187 codes a degree at tt;
  qmon_dac's Rsh at l=12u (13.5u) brings it to 1.316 / 1.322 / 1.373 at tt / slow / fast (1.314
  / 1.356 / 1.324 before; K_DESIGN 1.32).

**After.** 40 samples at tt (`signoff sim signoff/iresclk.toml monitor --corner tt --samples 40
--at qerr_deg=-6,0,6`, schematic): worst read error 1.076 degrees (1.197 before); the signed
error's mean -+ 3 sigma -1.075 / **+1.560** at -6 degrees (mean +0.242, sd 0.439), -1.134 /
+1.190 at 0 (sd 0.387), **-1.540** / +1.226 at +6 (sd 0.461). monitor_accuracy (5 samples):
0.697 / 0.818 degree at slow / fast (0.818 at both before). monitor_accuracy_3sigma is still
missed by 0.06 and 0.04 degree; it stands on signoff/pending, with the attempts in
docs/attempts/monitor_accuracy_3sigma/.

**What is left.** The mean's part: nominal devices read +-6 degrees as 47 / 77, -5.68 / +5.68
(the reading is an integer sum of two codes), so at +-6 the mean sits 0.16 to 0.24 degree off.
The quads' switches (0.10 and 0.12 degree rms each): twice their area with the coupling
capacitors to match cost 19 % of the gain. The part of the full bench beyond the front end
(some 0.3 degree rms at +-6, from the codes' quantization and the two searches' different
DAC codes) was not apportioned.
