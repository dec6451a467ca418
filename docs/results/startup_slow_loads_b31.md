# Start-up sweep under mismatch, corner slow, loaded tanks

`python3 benches/startup.py --corner slow --seeds 20 --first-seed 1 --banks 31 --loads` (`make startup`), commit dd784bb with uncommitted changes; the osc bench's deck with the tanks' other loads (peak detectors, the chain's buffer and divider on I, the dummy buffer on Q, the monitor's buffers), as the IP has them; schematic, cap_bank extracted; one ngspice process at a time.  Written by the sweep itself; the deck, the start from rest and the judgement: benches/startup.py.  **Incomplete: 13 of the 20 starts run so far (or the sweep was stopped).**

Amplitude code 28 (reset), kick 10 mV through 50 ohm and 5 fF into the I tank; runs of 15 / 25 / 45 / 200 ns as needed.  **13 of 13 starts good** (settled, I leading Q, 90 % amplitude within 200 ns).

| bank code | starts | good | settled in the wrong mode | not settled or failed | t90 min / median / max (ns) | t_settle max (ns) | amplitude min / max (V) | growth min / max (1/ns) |
|---|---|---|---|---|---|---|---|---|
| 31 | 13 | 13 | 0 | 0 | 0.00 / 0.00 / 0.00 | 0.00 | 0.291 / 0.421 | 0.405 / 0.789 |

t90: from the kick to 90 % of the settled amplitude of v(i_p) - v(i_n); t_settle: to within 2 % of it for good.  Times are of a start from about 0.1 mV of tank swing (the kick), so they include the growth from the noise level.  growth: the slope of ln(amplitude) over the cycles at 0.3 to 10 % of the settled amplitude.

| seed | bank | good | t90 (ns) | t_settle (ns) | amplitude (V) | I leads Q (deg) | growth (1/ns) | f (GHz) | run (ns) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 31 | yes | 17.14 | 18.75 | 0.339 | 91.7 | 0.549 | 6.2280 | 25 | - |
| 2 | 31 | yes | 15.07 | 16.35 | 0.372 | 90.6 | 0.634 | 6.2234 | 25 | - |
| 3 | 31 | yes | 16.34 | 17.78 | 0.349 | 89.2 | 0.582 | 6.2291 | 25 | - |
| 4 | 31 | yes | 12.96 | 14.25 | 0.407 | 91.6 | 0.737 | 6.2299 | 25 | - |
| 5 | 31 | yes | 13.61 | 14.90 | 0.398 | 90.1 | 0.703 | 6.2287 | 25 | - |
| 6 | 31 | yes | 17.30 | 18.91 | 0.336 | 89.8 | 0.545 | 6.2287 | 25 | - |
| 7 | 31 | yes | 12.32 | 13.44 | 0.421 | 91.3 | 0.778 | 6.2312 | 25 | - |
| 8 | 31 | yes | 16.83 | 18.28 | 0.349 | 90.5 | 0.559 | 6.2234 | 25 | - |
| 9 | 31 | yes | 19.57 | 21.34 | 0.316 | 90.8 | 0.476 | 6.2224 | 25 | - |
| 10 | 31 | yes | 12.31 | 13.44 | 0.420 | 89.9 | 0.789 | 6.2348 | 25 | - |
| 11 | 31 | yes | 15.86 | 17.31 | 0.362 | 91.1 | 0.597 | 6.2276 | 25 | - |
| 12 | 31 | yes | 22.62 | 24.72 | 0.291 | 93.0 | 0.405 | 6.2212 | 45 | - |
| 13 | 31 | yes | 14.09 | 15.38 | 0.384 | 90.5 | 0.676 | 6.2287 | 45 | - |

Cost: the `# cost` line of the run's output gives the whole sweep's core-seconds (this process's own 0.0 CPU-minutes so far are Python only).
