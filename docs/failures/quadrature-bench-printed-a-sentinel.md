# The quadrature bench printed 90 degrees for a sample that did not settle

**Cause.** benches/quadrature.py, when one of a sample's locked runs had not locked and settled
by the end of its run, printed `phase_error_deg = 90.0000` and exited 0, so that the row would
fail on the figure. That is a figure from an unsettled run: a sentinel, which a report or a
statistic over the samples reads as a measurement.

**Fix.** Such a sample now prints its comment line and no phase_error_deg, and the bench exits
non-zero, so that signoff counts the sample as a run that failed. The worst figures that the
documents record from CI runs lie between 4.5 and 6.3 degrees a corner, so no recorded row
figure was the sentinel; whether one of the samples below the worst was, was not looked at.
