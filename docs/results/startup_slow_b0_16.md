# Start-up sweep under mismatch, corner slow

The sweep `python3 benches/startup.py --corner slow --seeds 20` of commit e1cf9f2 (banks 0, 16 and 31, stages 15 / 45 / 200 ns), stopped during bank code 31 to change its stages (bank code 31 ran again on its own: startup_slow_b31.md); this page holds its banks 0 and 16, every start of which settled in its first 15 ns run, and was rebuilt (`--banks 0,16 --rewrite`) from a CSV made of the sweep's printed lines (its own table is written at its end; figures to the digits printed); the osc bench's deck (the tanks' other loads left out); schematic, cap_bank extracted; one ngspice process at a time.  The deck, the start from rest and the judgement: benches/startup.py.

Amplitude code 28 (reset), kick 10 mV through 50 ohm and 5 fF into the I tank; runs of 15 ns (every one settled).  **40 of 40 starts good** (settled, I leading Q, 90 % amplitude within 200 ns).

| bank code | starts | good | settled in the wrong mode | not settled or failed | t90 min / median / max (ns) | t_settle max (ns) | amplitude min / max (V) | growth min / max (1/ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 20 | 20 | 0 | 0 | 4.06 / 5.02 / 5.99 | 6.54 | 0.564 / 0.766 | 1.594 / 2.479 |
| 16 | 20 | 20 | 0 | 0 | 5.88 / 7.74 / 10.34 | 11.23 | 0.432 / 0.632 | 0.925 / 1.715 |

t90: from the kick to 90 % of the settled amplitude of v(i_p) - v(i_n); t_settle: to within 2 % of it for good.  Times are of a start from about 0.1 mV of tank swing (the kick), so they include the growth from the noise level.  growth: the slope of ln(amplitude) over the cycles at 0.3 to 10 % of the settled amplitude.

| seed | bank | good | t90 (ns) | t_settle (ns) | amplitude (V) | I leads Q (deg) | growth (1/ns) | f (GHz) | run (ns) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | yes | 5.16 | 5.57 | 0.628 | 89.8 | 1.909 | 7.3230 | 15 | from the sweep's printed line |
| 2 | 0 | yes | 4.89 | 5.30 | 0.660 | 89.6 | 2.018 | 7.3202 | 15 | from the sweep's printed line |
| 3 | 0 | yes | 5.02 | 5.43 | 0.637 | 88.6 | 1.946 | 7.3234 | 15 | from the sweep's printed line |
| 4 | 0 | yes | 4.61 | 5.02 | 0.688 | 90.7 | 2.151 | 7.3248 | 15 | from the sweep's printed line |
| 5 | 0 | yes | 4.75 | 5.16 | 0.683 | 89.7 | 2.103 | 7.3192 | 15 | from the sweep's printed line |
| 6 | 0 | yes | 5.16 | 5.57 | 0.626 | 89.2 | 1.903 | 7.3242 | 15 | from the sweep's printed line |
| 7 | 0 | yes | 4.48 | 4.89 | 0.702 | 90.0 | 2.205 | 7.3241 | 15 | from the sweep's printed line |
| 8 | 0 | yes | 5.16 | 5.57 | 0.640 | 90.8 | 1.922 | 7.3206 | 15 | from the sweep's printed line |
| 9 | 0 | yes | 5.44 | 5.85 | 0.613 | 89.9 | 1.816 | 7.3191 | 15 | from the sweep's printed line |
| 10 | 0 | yes | 4.47 | 4.88 | 0.699 | 89.4 | 2.213 | 7.3263 | 15 | from the sweep's printed line |
| 11 | 0 | yes | 5.02 | 5.43 | 0.649 | 90.1 | 1.972 | 7.3224 | 15 | from the sweep's printed line |
| 12 | 0 | yes | 5.58 | 6.12 | 0.593 | 91.3 | 1.725 | 7.3191 | 15 | from the sweep's printed line |
| 13 | 0 | yes | 4.75 | 5.16 | 0.669 | 89.7 | 2.073 | 7.3232 | 15 | from the sweep's printed line |
| 14 | 0 | yes | 5.99 | 6.54 | 0.564 | 90.9 | 1.594 | 7.3158 | 15 | from the sweep's printed line |
| 15 | 0 | yes | 5.03 | 5.44 | 0.642 | 90.6 | 1.943 | 7.3207 | 15 | from the sweep's printed line |
| 16 | 0 | yes | 5.03 | 5.57 | 0.647 | 90.5 | 1.935 | 7.3186 | 15 | from the sweep's printed line |
| 17 | 0 | yes | 4.61 | 5.02 | 0.690 | 89.1 | 2.178 | 7.3232 | 15 | from the sweep's printed line |
| 18 | 0 | yes | 4.06 | 4.47 | 0.766 | 90.3 | 2.479 | 7.3231 | 15 | from the sweep's printed line |
| 19 | 0 | yes | 5.30 | 5.71 | 0.628 | 91.3 | 1.868 | 7.3193 | 15 | from the sweep's printed line |
| 20 | 0 | yes | 4.75 | 5.16 | 0.678 | 90.2 | 2.104 | 7.3222 | 15 | from the sweep's printed line |
| 1 | 16 | yes | 8.11 | 8.70 | 0.498 | 90.4 | 1.207 | 6.7557 | 15 | from the sweep's printed line |
| 2 | 16 | yes | 7.52 | 8.11 | 0.527 | 89.5 | 1.301 | 6.7508 | 15 | from the sweep's printed line |
| 3 | 16 | yes | 7.81 | 8.55 | 0.507 | 88.8 | 1.241 | 6.7561 | 15 | from the sweep's printed line |
| 4 | 16 | yes | 6.92 | 7.51 | 0.557 | 91.5 | 1.419 | 6.7564 | 15 | from the sweep's printed line |
| 5 | 16 | yes | 7.07 | 7.67 | 0.550 | 89.0 | 1.378 | 6.7538 | 15 | from the sweep's printed line |
| 6 | 16 | yes | 8.11 | 8.70 | 0.496 | 88.8 | 1.201 | 6.7569 | 15 | from the sweep's printed line |
| 7 | 16 | yes | 6.77 | 7.22 | 0.569 | 90.4 | 1.466 | 6.7573 | 15 | from the sweep's printed line |
| 8 | 16 | yes | 7.96 | 8.71 | 0.508 | 90.3 | 1.216 | 6.7509 | 15 | from the sweep's printed line |
| 9 | 16 | yes | 8.56 | 9.30 | 0.482 | 89.6 | 1.122 | 6.7499 | 15 | from the sweep's printed line |
| 10 | 16 | yes | 6.62 | 7.21 | 0.567 | 88.9 | 1.477 | 6.7616 | 15 | from the sweep's printed line |
| 11 | 16 | yes | 7.67 | 8.41 | 0.518 | 90.3 | 1.259 | 6.7537 | 15 | from the sweep's printed line |
| 12 | 16 | yes | 9.15 | 10.04 | 0.463 | 91.9 | 1.043 | 6.7499 | 15 | from the sweep's printed line |
| 13 | 16 | yes | 7.22 | 7.81 | 0.537 | 90.0 | 1.351 | 6.7554 | 15 | from the sweep's printed line |
| 14 | 16 | yes | 10.34 | 11.23 | 0.432 | 90.4 | 0.925 | 6.7466 | 15 | from the sweep's printed line |
| 15 | 16 | yes | 7.82 | 8.56 | 0.511 | 91.4 | 1.235 | 6.7508 | 15 | from the sweep's printed line |
| 16 | 16 | yes | 7.97 | 8.56 | 0.515 | 91.2 | 1.230 | 6.7503 | 15 | from the sweep's printed line |
| 17 | 16 | yes | 6.77 | 7.36 | 0.558 | 89.0 | 1.449 | 6.7587 | 15 | from the sweep's printed line |
| 18 | 16 | yes | 5.88 | 6.32 | 0.632 | 89.8 | 1.715 | 6.7628 | 15 | from the sweep's printed line |
| 19 | 16 | yes | 8.26 | 9.00 | 0.497 | 91.6 | 1.166 | 6.7494 | 15 | from the sweep's printed line |
| 20 | 16 | yes | 7.07 | 7.66 | 0.546 | 90.8 | 1.376 | 6.7557 | 15 | from the sweep's printed line |

Cost: the `# cost` line of the run's output gives the whole sweep's core-seconds (this process's own 0.0 CPU-minutes so far are Python only).
