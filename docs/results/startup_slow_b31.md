# Start-up sweep under mismatch, corner slow

`python3 benches/startup.py --corner slow --seeds 20 --first-seed 1 --banks 31` (the script that `make startup` runs), commit dd784bb; the osc bench's deck (the tanks' other loads left out); schematic, cap_bank extracted; one ngspice process at a time.  Rebuilt from the run folder's CSV (`--rewrite`, no simulation) by benches/startup.py of commit 1dfa93d with uncommitted changes; the deck, the start from rest and the judgement: benches/startup.py.

Amplitude code 28 (reset), kick 10 mV through 50 ohm and 5 fF into the I tank; runs of 15 / 25 / 45 / 200 ns as needed.  **20 of 20 starts good** (settled, I leading Q, 90 % amplitude within 200 ns).

| bank code | starts | good | settled in the wrong mode | not settled or failed | t90 min / median / max (ns) | t_settle max (ns) | amplitude min / max (V) | growth min / max (1/ns) |
|---|---|---|---|---|---|---|---|---|
| 31 | 20 | 20 | 0 | 0 | 8.32 / 12.60 / 19.57 | 21.31 | 0.310 / 0.533 | 0.473 / 1.186 |

t90: from the kick to 90 % of the settled amplitude of v(i_p) - v(i_n); t_settle: to within 2 % of it for good.  Times are of a start from about 0.1 mV of tank swing (the kick), so they include the growth from the noise level.  growth: the slope of ln(amplitude) over the cycles at 0.3 to 10 % of the settled amplitude.

| seed | bank | good | t90 (ns) | t_settle (ns) | amplitude (V) | I leads Q (deg) | growth (1/ns) | f (GHz) | run (ns) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 31 | yes | 13.23 | 14.33 | 0.391 | 90.8 | 0.725 | 6.3311 | 25 | - |
| 2 | 31 | yes | 11.97 | 12.92 | 0.423 | 89.6 | 0.812 | 6.3267 | 25 | - |
| 3 | 31 | yes | 12.75 | 13.86 | 0.400 | 88.4 | 0.757 | 6.3317 | 25 | - |
| 4 | 31 | yes | 10.54 | 11.49 | 0.455 | 90.9 | 0.918 | 6.3324 | 25 | - |
| 5 | 31 | yes | 11.02 | 11.97 | 0.447 | 89.3 | 0.882 | 6.3311 | 25 | - |
| 6 | 31 | yes | 13.23 | 14.49 | 0.388 | 89.0 | 0.719 | 6.3312 | 25 | - |
| 7 | 31 | yes | 10.22 | 11.01 | 0.468 | 90.6 | 0.961 | 6.3339 | 25 | - |
| 8 | 31 | yes | 12.92 | 14.19 | 0.402 | 89.7 | 0.735 | 6.3269 | 25 | - |
| 9 | 31 | yes | 14.66 | 15.93 | 0.371 | 89.9 | 0.650 | 6.3258 | 25 | - |
| 10 | 31 | yes | 10.06 | 11.01 | 0.466 | 89.2 | 0.970 | 6.3369 | 25 | - |
| 11 | 31 | yes | 12.44 | 13.54 | 0.413 | 90.4 | 0.774 | 6.3307 | 25 | - |
| 12 | 31 | yes | 16.24 | 17.67 | 0.349 | 92.3 | 0.577 | 6.3247 | 25 | - |
| 13 | 31 | yes | 11.33 | 12.28 | 0.433 | 89.9 | 0.855 | 6.3311 | 25 | - |
| 14 | 31 | yes | 19.57 | 21.31 | 0.310 | 90.7 | 0.473 | 6.3230 | 25 | - |
| 15 | 31 | yes | 12.76 | 13.87 | 0.405 | 92.0 | 0.752 | 6.3270 | 25 | - |
| 16 | 31 | yes | 12.76 | 13.87 | 0.408 | 90.7 | 0.747 | 6.3266 | 25 | - |
| 17 | 31 | yes | 10.38 | 11.17 | 0.457 | 88.9 | 0.946 | 6.3340 | 25 | - |
| 18 | 31 | yes | 8.32 | 9.11 | 0.533 | 89.9 | 1.186 | 6.3389 | 25 | - |
| 19 | 31 | yes | 13.87 | 15.14 | 0.388 | 91.5 | 0.688 | 6.3242 | 25 | - |
| 20 | 31 | yes | 11.02 | 11.96 | 0.443 | 90.6 | 0.879 | 6.3315 | 25 | - |

Cost: the `# cost` line of the run's output gives the whole sweep's core-seconds (this process's own 0.0 CPU-minutes so far are Python only).
