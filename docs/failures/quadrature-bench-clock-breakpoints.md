# Quadrature bench: the incoming clock's pulse sources move the figure by up to 0.2 degree

**What failed.** With the incoming clock drawn by pulse sources (benches/blocks/qosc_tb.py
clock_sources) the quadrature bench at 50 time steps a cycle gave a lead error of +4.19 /
-3.94 degrees at tt (locked at plus / minus half a step, the window 3.7 to 4.45 ns of design
runs with the same start), while the same deck at 100 steps a cycle gave +4.34 / -3.77, and
the same waveform written as a function of time gave +4.36 / -3.73 at 50 steps and +4.37 /
-3.74 at 100 (benches/quadrature.py design runs, no mismatch, 2026-12-19; schematic).
(That start is not the bench's; see below for the bench's own.)

**Cause.** A pulse source's corners are breakpoints: four a cycle, at each of which ngspice
cuts the time step to a tenth and restarts the integration at first order (backward Euler)
for every element, the tanks included.  That costs a quarter more time points and, at 50
steps a cycle, shifts the locked phases; at 100 steps the effect is gone.

Over 20 ns locked at 100 steps a cycle (the bench's start of before) the two forms agree
within 0.04 degree; the bench at 50 steps with pulse sources and 9.5 ns locked runs gave
+4.26 / -4.04 at tt (with the Q dummy's divider), the 100-step run +4.22..+4.33 / -3.98..-3.91
over 8 to 11 ns: for the bench's own start the effect is under 0.1 degree, within what the
banks' slow drift leaves open (docs/failures/quadrature-bench-bank-switch-nodes.md).

**What was done.** A form of the same trapezoid as a behavioural source of time, with no
breakpoints, was tried in design runs (checked in ngspice against the pulse sources' waveform
to 0.1 mV and its crossings to 0.05 ps).  It was not kept, and its code has been removed from
benches/quadrature.py: without the breakpoints the locked runs' tails are left with the
banks' slow drift alone, which the settle check rejects in mismatch samples
(docs/results/osc.md, section "Cost of the quadrature bench").  The bench keeps the pulse
sources, so its figures carry the effect above (under 0.1 degree for its own start).
