# The monitor read its two buffers' phase mismatch as quadrature error

**Seen.** At tt, with 16 of the kit's mismatch samples at quadrature errors of -6, 0 and +6
degrees (the row monitor_accuracy_tail: `signoff sim signoff/iresclk.toml monitor --corner tt
--samples 16 --at qerr_deg=-6,0,6 -j 8` at 2332112, 2026-12-22, schematic), three of the 48
readings missed 1.5 degrees after the swap: sample 6 read -6 as -7.58 (1.58 off) and 0 as
-1.52, sample 16 read 0 as +1.52; the error at 0 spread 0.64 degree rms over the 16 samples.
The row monitor_accuracy, 5 samples a point, had never seen it (0.818 degree at worst in the CI
runs), a spread that puts 1.5 degrees some 2.5 sigma out.

**Cause.** The swap removes what follows the switching quads and is common to both of its
states; a phase error ahead of the mixer, which moves both states' thresholds the same way in
degrees of quadrature error, stays in the reading. With the kit's mismatch on one group of
devices at a time (`python3 benches/blocks/qmon_mismatch.py`, mm_ok=0 on every other kit
device; docs/results/monitor.md, section The buffers' phase mismatch), over 40 seeds at tt on
the monitor's front end alone (the phase of the fundamental, no quantisation, no DC offsets):
the two monitor buffers set most of it, their load resistors (rppd w=1u l=3.6u, 3.6 um2)
the largest part and the pair the next; the quads' own mismatch, which the swap cannot take out
either (each state has its own quad), is the smaller part, and what follows the mixer (average, DAC,
comparator, bias) cancels but for the DAC's nonlinearity between the two states' codes. The
figures are in the results page.

**Fix.** The monitor's two buffers (iresclk_top.spice xmbi, xmbq) take loads of four times the
area at the same resistance, rppd w=2u l=7.6u (cml_buf's new parameters rlw, rll; the chains'
buffers keep 1u x 3.6u), which halves the loads' part; the extra 0.2 square makes up the
heads' share that a wider resistor loses, so that the monitor's gain stays at the design's
1.32 codes a degree (qmon_tb at tt: 1.310 against 1.315 before; 1.276 at l=7.2u). Every bench
that holds the monitor's buffers instances them with the top level's parameters
(benches/spice.py monitor_buffer_params). The same 48 readings at tt then read at worst 1.197
degrees, and 16 samples at slow and at fast also 1.197 at worst (the study's bench mode; the
figures with their commands in docs/results/monitor.md).

What was tried and not kept: the buffers' pair at twice and four times the area (w=8u
l=0.13u, w=8u l=0.26u) left the pair's part where it was (0.19 to 0.20 degree rms), so it is
not the pair's own threshold mismatch, and it loads the tanks with more gate; the tanks' source
impedance at 150 and 30 ohm instead of 330 moved it little (0.17, 0.16). Loads of nine and
sixteen times the area took the loads' part to 0.07 and 0.05 degree but cost 5 and 9 % of the
gain at l=3.6u's squares. The swap ahead of the buffers (each buffer carrying I in one state
and Q in the other), which would take the loads out altogether, needs a switch or a second
input pair in the 7 GHz path and leaves the pairs' part; not built.
