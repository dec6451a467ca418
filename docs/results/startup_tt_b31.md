# Start-up sweep under mismatch, corner tt

`python3 benches/startup.py --corner tt --seeds 20 --first-seed 1 --banks 31` (the script that `make startup` runs), commit 4818953; the osc bench's deck (the tanks' other loads left out); schematic, cap_bank extracted; one ngspice process at a time.  Written by the sweep itself; the deck, the start from rest and the judgement: benches/startup.py.

Amplitude code 28 (reset), kick 10 mV through 50 ohm and 5 fF into the I tank; runs of 15 / 25 / 45 / 200 ns as needed.  **20 of 20 starts good** (settled, I leading Q, 90 % amplitude within 200 ns).

| bank code | starts | good | settled in the wrong mode | not settled or failed | t90 min / median / max (ns) | t_settle max (ns) | amplitude min / max (V) | growth min / max (1/ns) |
|---|---|---|---|---|---|---|---|---|
| 31 | 20 | 20 | 0 | 0 | 3.11 / 3.72 / 4.33 | 4.78 | 0.750 / 1.023 | 2.467 / 3.687 |

t90: from the kick to 90 % of the settled amplitude of v(i_p) - v(i_n); t_settle: to within 2 % of it for good.  Times are of a start from about 0.1 mV of tank swing (the kick), so they include the growth from the noise level.  growth: the slope of ln(amplitude) over the cycles at 0.3 to 10 % of the settled amplitude.

| seed | bank | good | t90 (ns) | t_settle (ns) | amplitude (V) | I leads Q (deg) | growth (1/ns) | f (GHz) | run (ns) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 31 | yes | 3.87 | 4.17 | 0.838 | 90.5 | 2.866 | 6.6286 | 15 | - |
| 2 | 31 | yes | 3.57 | 4.02 | 0.884 | 89.7 | 3.060 | 6.6185 | 15 | - |
| 3 | 31 | yes | 3.72 | 4.17 | 0.847 | 88.7 | 2.924 | 6.6277 | 15 | - |
| 4 | 31 | yes | 3.42 | 3.87 | 0.914 | 90.7 | 3.183 | 6.6201 | 15 | - |
| 5 | 31 | yes | 3.42 | 3.87 | 0.916 | 89.5 | 3.181 | 6.6181 | 15 | - |
| 6 | 31 | yes | 3.87 | 4.17 | 0.831 | 89.2 | 2.839 | 6.6294 | 15 | - |
| 7 | 31 | yes | 3.42 | 3.72 | 0.946 | 90.4 | 3.339 | 6.6174 | 15 | - |
| 8 | 31 | yes | 3.72 | 4.17 | 0.856 | 89.7 | 2.921 | 6.6231 | 15 | - |
| 9 | 31 | yes | 3.87 | 4.33 | 0.820 | 89.8 | 2.770 | 6.6258 | 15 | - |
| 10 | 31 | yes | 3.26 | 3.72 | 0.945 | 89.4 | 3.351 | 6.6207 | 15 | - |
| 11 | 31 | yes | 3.72 | 4.02 | 0.871 | 90.3 | 2.998 | 6.6249 | 15 | - |
| 12 | 31 | yes | 4.02 | 4.48 | 0.793 | 91.9 | 2.646 | 6.6281 | 15 | - |
| 13 | 31 | yes | 3.57 | 3.87 | 0.897 | 90.0 | 3.122 | 6.6211 | 15 | - |
| 14 | 31 | yes | 4.33 | 4.78 | 0.750 | 90.5 | 2.467 | 6.6300 | 15 | - |
| 15 | 31 | yes | 3.72 | 4.02 | 0.861 | 91.4 | 2.953 | 6.6221 | 15 | - |
| 16 | 31 | yes | 3.72 | 4.02 | 0.869 | 90.5 | 2.968 | 6.6213 | 15 | - |
| 17 | 31 | yes | 3.42 | 3.87 | 0.922 | 89.4 | 3.254 | 6.6193 | 15 | - |
| 18 | 31 | yes | 3.11 | 3.42 | 1.023 | 90.0 | 3.687 | 6.6098 | 15 | - |
| 19 | 31 | yes | 3.87 | 4.33 | 0.833 | 91.2 | 2.810 | 6.6226 | 15 | - |
| 20 | 31 | yes | 3.57 | 3.87 | 0.901 | 90.5 | 3.130 | 6.6206 | 15 | - |

Cost: the `# cost` line of the run's output gives the whole sweep's core-seconds (this process's own 0.0 CPU-minutes so far are Python only).
