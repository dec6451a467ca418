# Start-up sweep under mismatch, corner fast

`python3 benches/startup.py --corner fast --seeds 20 --first-seed 1 --banks 31` (the script that `make startup` runs), commit 4818953; the osc bench's deck (the tanks' other loads left out); schematic, cap_bank extracted; one ngspice process at a time.  Written by the sweep itself; the deck, the start from rest and the judgement: benches/startup.py.

Amplitude code 28 (reset), kick 10 mV through 50 ohm and 5 fF into the I tank; runs of 15 / 25 / 45 / 200 ns as needed.  **20 of 20 starts good** (settled, I leading Q, 90 % amplitude within 200 ns).

| bank code | starts | good | settled in the wrong mode | not settled or failed | t90 min / median / max (ns) | t_settle max (ns) | amplitude min / max (V) | growth min / max (1/ns) |
|---|---|---|---|---|---|---|---|---|
| 31 | 20 | 20 | 0 | 0 | 2.12 / 2.41 / 2.69 | 3.13 | 1.148 / 1.470 | 4.409 / 5.137 |

t90: from the kick to 90 % of the settled amplitude of v(i_p) - v(i_n); t_settle: to within 2 % of it for good.  Times are of a start from about 0.1 mV of tank swing (the kick), so they include the growth from the noise level.  growth: the slope of ln(amplitude) over the cycles at 0.3 to 10 % of the settled amplitude.

| seed | bank | good | t90 (ns) | t_settle (ns) | amplitude (V) | I leads Q (deg) | growth (1/ns) | f (GHz) | run (ns) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 31 | yes | 2.55 | 2.99 | 1.249 | 90.2 | 4.924 | 6.8486 | 15 | - |
| 2 | 31 | yes | 2.41 | 2.85 | 1.302 | 89.7 | nan | 6.8353 | 15 | - |
| 3 | 31 | yes | 2.40 | 2.99 | 1.260 | 88.9 | 5.016 | 6.8467 | 15 | - |
| 4 | 31 | yes | 2.26 | 2.84 | 1.338 | 90.6 | nan | 6.8368 | 15 | - |
| 5 | 31 | yes | 2.26 | 2.85 | 1.346 | 89.5 | nan | 6.8323 | 15 | - |
| 6 | 31 | yes | 2.55 | 2.99 | 1.239 | 89.2 | 4.884 | 6.8501 | 15 | - |
| 7 | 31 | yes | 2.26 | 2.85 | 1.382 | 90.2 | nan | 6.8327 | 15 | - |
| 8 | 31 | yes | 2.41 | 2.99 | 1.272 | 89.9 | 5.019 | 6.8417 | 15 | - |
| 9 | 31 | yes | 2.55 | 2.99 | 1.231 | 89.8 | 4.818 | 6.8460 | 15 | - |
| 10 | 31 | yes | 2.26 | 2.70 | 1.388 | 89.5 | nan | 6.8357 | 15 | - |
| 11 | 31 | yes | 2.40 | 2.84 | 1.292 | 90.2 | 5.137 | 6.8426 | 15 | - |
| 12 | 31 | yes | 2.55 | 3.13 | 1.199 | 91.5 | 4.632 | 6.8514 | 15 | - |
| 13 | 31 | yes | 2.41 | 2.84 | 1.325 | 89.8 | nan | 6.8372 | 15 | - |
| 14 | 31 | yes | 2.69 | 3.13 | 1.148 | 90.3 | 4.409 | 6.8568 | 15 | - |
| 15 | 31 | yes | 2.41 | 2.84 | 1.280 | 90.9 | 5.081 | 6.8395 | 15 | - |
| 16 | 31 | yes | 2.41 | 2.84 | 1.286 | 90.4 | 5.101 | 6.8383 | 15 | - |
| 17 | 31 | yes | 2.26 | 2.85 | 1.351 | 89.4 | nan | 6.8348 | 15 | - |
| 18 | 31 | yes | 2.12 | 2.70 | 1.470 | 90.0 | nan | 6.8252 | 15 | - |
| 19 | 31 | yes | 2.55 | 2.99 | 1.242 | 91.1 | 4.851 | 6.8427 | 15 | - |
| 20 | 31 | yes | 2.41 | 2.84 | 1.323 | 90.4 | nan | 6.8369 | 15 | - |

Cost: the `# cost` line of the run's output gives the whole sweep's core-seconds (this process's own 0.0 CPU-minutes so far are Python only).
