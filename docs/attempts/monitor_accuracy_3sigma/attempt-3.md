# monitor_accuracy_3sigma, attempt 3: quads' resistors, the buffers' loads, the bias leg, the DAC step

**Tried.** Attempt 2's qmon_mixer; the monitor's buffers' loads at rlw=4u rll=15.2u (2u x 7.6u);
bias_cgm's ib_mon leg as four unit legs and diodes (m=4: 200 uA at tt, one unit before);
qmon_dac's Rsh at l=12u (13.5u) to restore the gain. The design of the commit that adds this
record.

**Figure.** Offset mode (40 samples at tt): the buffers' part 0.237 degree rms (0.296), the
front end's 0.267 at 0 degrees (0.347) and 0.314 at +6 (0.417). Gain after the swap 1.316 /
1.322 / 1.373 codes a degree at tt / slow / fast (qmon_tb). The row itself, 40 samples at tt
(`signoff sim signoff/iresclk.toml monitor --corner tt --samples 40 --at qerr_deg=-6,0,6`,
schematic): mean -+ 3 sigma of the signed error **-1.075 / +1.560 at -6 degrees** (mean +0.242,
sd 0.439), -1.134 / +1.190 at 0 (sd 0.387), **-1.540 / +1.226 at +6** (sd 0.461); before:
+1.712 and -1.726 at worst. Worst single reading of the 120: 1.076 degrees (1.197 before).
monitor_accuracy at slow / fast (5 samples): 0.697 / 0.818 degree, met.

**Where it stands.** Missed by 0.06 degree. The rest: the mean at +-6 degrees (+0.24 / -0.16,
most of it the nominal reading's integer step: nominal devices read 47 and 77, -5.68 and
+5.68), the quads' switches (0.10 to 0.12 degree rms each, which attempt 1 shows cost gain to
shrink), and the full bench's part beyond the front end (some 0.3 degree rms at +-6: the
codes' quantization and the two searches' thresholds at different DAC codes), not
apportioned yet.
