# Start-up margin of the oscillator core

`python3 benches/blocks/qosc_margin.py` (all three corners; the script that `make startup`
runs first), commit dd784bb, 2026-12-21, outside signoff (each corner's models from
benches/spice.py, no mismatch), schematic with the drawn bank's capacitance-only extraction
(cap_bank extracted), one ngspice process at a time.  What the runs are and how the figures
are formed: the script's own text.  In short: the core's small-signal differential
admittance Y_core at its balanced .op (qosc with tail_dac and bias_cgm, its four ports held
at the whole deck's .op voltages: "own" drives the I ports alone, the Q ports at AC ground;
"mode" drives Q 90 degrees behind I, the wanted mode) against the loaded tank's Y_tank (coil,
cap_bank at the bank code, two clk_wire with their lane loads, the injection pair and its
dummy gated, peak detectors, the chain's buffer and divider on I, the dummy buffer on Q with
its outputs open, the monitor's buffers), read where Im(Y_tank + Y_core) = 0.  margin =
G_core x Rp_diff with G_core = -Re(Y_core); gm Rp/2 is one core device's .op gm against the
tank alone (the form of the figure in the core's first design); growth is the small-signal
envelope's rate, -Re(Y_tot) / (d Im(Y_tot) / d omega).  Amplitude codes: the reset code 28
and the codes in use 30 / 57 / 15; bank codes: 16 (reset), the quadrature bench's code in
use (13 / 5 / 23), 0 and 31.

The .op of the whole deck at bank code 16 (one core device):

| corner | amp code | v(i_p) (V) | core device gm / gds / ids (mS, mS, mA) |
|---|---|---|---|
| tt | 28 | 1.1948 | 7.988 / 0.432 / 1.037 |
| tt | 30 | 1.1945 | 8.286 / 0.444 / 1.099 |
| slow | 28 | 1.1336 | 6.534 / 0.409 / 0.938 |
| slow | 57 | 1.1284 | 9.024 / 0.517 / 1.686 |
| fast | 15 | 1.2572 | 6.848 / 0.350 / 0.739 |
| fast | 28 | 1.2554 | 9.520 / 0.457 / 1.230 |

| corner | amp code | bank code | tank | core drive | f0 (GHz) | Rp_diff (ohm) | gm, one device (mS) | gm Rp/2 | G_core (mS) | 1/Rp (mS) | margin G_core Rp | growth (1/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28 | 16 | I | own | 6.8115 | 646.7 | 7.99 | 2.58 | 3.058 | 1.546 | **1.98** | 2.459 |
| tt | 28 | 16 | I | mode | 6.8707 | 655.1 | 7.99 | 2.62 | 3.682 | 1.527 | **2.41** | 3.480 |
| tt | 28 | 16 | Q | mode | 6.8655 | 657.0 | 7.99 | 2.62 | 3.682 | 1.522 | **2.42** | 3.479 |
| tt | 28 | 13 | I | own | 6.8871 | 663.7 | 7.99 | 2.65 | 3.056 | 1.507 | **2.03** | 2.574 |
| tt | 28 | 13 | I | mode | 6.9463 | 672.3 | 7.99 | 2.69 | 3.675 | 1.487 | **2.47** | 3.607 |
| tt | 28 | 13 | Q | mode | 6.9410 | 674.2 | 7.99 | 2.69 | 3.675 | 1.483 | **2.48** | 3.610 |
| tt | 28 | 0 | I | own | 7.3149 | 750.9 | 7.99 | 3.00 | 3.046 | 1.332 | **2.29** | 3.208 |
| tt | 28 | 0 | I | mode | 7.3745 | 760.3 | 7.99 | 3.04 | 3.637 | 1.315 | **2.77** | 4.314 |
| tt | 28 | 0 | Q | mode | 7.3678 | 762.3 | 7.99 | 3.04 | 3.638 | 1.312 | **2.77** | 4.310 |
| tt | 28 | 31 | I | own | 6.4280 | 579.2 | 7.99 | 2.31 | 3.069 | 1.727 | **1.78** | 1.946 |
| tt | 28 | 31 | I | mode | 6.4867 | 587.1 | 7.99 | 2.34 | 3.718 | 1.703 | **2.18** | 2.901 |
| tt | 28 | 31 | Q | mode | 6.4825 | 588.8 | 7.99 | 2.35 | 3.719 | 1.698 | **2.19** | 2.905 |
| tt | 30 | 16 | I | own | 6.8090 | 646.3 | 8.29 | 2.68 | 3.183 | 1.547 | **2.06** | 2.657 |
| tt | 30 | 16 | I | mode | 6.8703 | 655.0 | 8.29 | 2.71 | 3.830 | 1.527 | **2.51** | 3.718 |
| tt | 30 | 16 | Q | mode | 6.8652 | 656.9 | 8.29 | 2.72 | 3.831 | 1.522 | **2.52** | 3.716 |
| tt | 30 | 13 | I | own | 6.8845 | 663.3 | 8.29 | 2.75 | 3.181 | 1.508 | **2.11** | 2.780 |
| tt | 30 | 13 | I | mode | 6.9459 | 672.3 | 8.29 | 2.79 | 3.823 | 1.488 | **2.57** | 3.849 |
| tt | 30 | 13 | Q | mode | 6.9405 | 674.2 | 8.29 | 2.79 | 3.824 | 1.483 | **2.58** | 3.852 |
| tt | 30 | 0 | I | own | 7.3120 | 750.4 | 8.29 | 3.11 | 3.170 | 1.333 | **2.38** | 3.440 |
| tt | 30 | 0 | I | mode | 7.3737 | 760.2 | 8.29 | 3.15 | 3.784 | 1.315 | **2.88** | 4.585 |
| tt | 30 | 0 | Q | mode | 7.3671 | 762.2 | 8.29 | 3.16 | 3.785 | 1.312 | **2.88** | 4.580 |
| tt | 30 | 31 | I | own | 6.4257 | 578.9 | 8.29 | 2.40 | 3.194 | 1.728 | **1.85** | 2.126 |
| tt | 30 | 31 | I | mode | 6.4866 | 587.0 | 8.29 | 2.43 | 3.868 | 1.703 | **2.27** | 3.114 |
| tt | 30 | 31 | Q | mode | 6.4824 | 588.7 | 8.29 | 2.44 | 3.869 | 1.699 | **2.28** | 3.119 |
| slow | 28 | 16 | I | own | 6.5875 | 448.7 | 6.53 | 1.47 | 2.437 | 2.229 | **1.09** | 0.322 |
| slow | 28 | 16 | I | mode | 6.6303 | 453.0 | 6.53 | 1.48 | 2.938 | 2.207 | **1.33** | 1.123 |
| slow | 28 | 16 | Q | mode | 6.6259 | 453.4 | 6.53 | 1.48 | 2.938 | 2.205 | **1.33** | 1.124 |
| slow | 28 | 5 | I | own | 6.9217 | 497.6 | 6.53 | 1.63 | 2.430 | 2.010 | **1.21** | 0.716 |
| slow | 28 | 5 | I | mode | 6.9645 | 502.3 | 6.53 | 1.64 | 2.913 | 1.991 | **1.46** | 1.559 |
| slow | 28 | 5 | Q | mode | 6.9593 | 502.7 | 6.53 | 1.64 | 2.913 | 1.989 | **1.46** | 1.559 |
| slow | 28 | 0 | I | own | 7.1086 | 526.6 | 6.53 | 1.72 | 2.427 | 1.899 | **1.28** | 0.945 |
| slow | 28 | 0 | I | mode | 7.1514 | 531.5 | 6.53 | 1.74 | 2.899 | 1.882 | **1.54** | 1.814 |
| slow | 28 | 0 | Q | mode | 7.1457 | 531.8 | 6.53 | 1.74 | 2.900 | 1.881 | **1.54** | 1.812 |
| slow | 28 | 31 | I | own | 6.1937 | 398.1 | 6.53 | 1.30 | 2.446 | 2.512 | **0.97** | -0.091 |
| slow | 28 | 31 | I | mode | 6.2364 | 402.1 | 6.53 | 1.31 | 2.970 | 2.487 | **1.19** | 0.659 |
| slow | 28 | 31 | Q | mode | 6.2328 | 402.6 | 6.53 | 1.32 | 2.970 | 2.484 | **1.20** | 0.663 |
| slow | 57 | 16 | I | own | 6.5641 | 446.3 | 9.02 | 2.01 | 3.460 | 2.241 | **1.54** | 1.880 |
| slow | 57 | 16 | I | mode | 6.6238 | 452.4 | 9.02 | 2.04 | 4.171 | 2.211 | **1.89** | 2.996 |
| slow | 57 | 16 | Q | mode | 6.6194 | 452.8 | 9.02 | 2.04 | 4.172 | 2.209 | **1.89** | 2.992 |
| slow | 57 | 5 | I | own | 6.8958 | 494.8 | 9.02 | 2.23 | 3.452 | 2.021 | **1.71** | 2.425 |
| slow | 57 | 5 | I | mode | 6.9556 | 501.3 | 9.02 | 2.26 | 4.137 | 1.995 | **2.07** | 3.600 |
| slow | 57 | 5 | Q | mode | 6.9504 | 501.7 | 9.02 | 2.26 | 4.138 | 1.993 | **2.08** | 3.599 |
| slow | 57 | 0 | I | own | 7.0811 | 523.5 | 9.02 | 2.36 | 3.448 | 1.910 | **1.80** | 2.745 |
| slow | 57 | 0 | I | mode | 7.1410 | 530.3 | 9.02 | 2.39 | 4.119 | 1.886 | **2.18** | 3.953 |
| slow | 57 | 0 | Q | mode | 7.1353 | 530.6 | 9.02 | 2.39 | 4.119 | 1.885 | **2.19** | 3.946 |
| slow | 57 | 31 | I | own | 6.1731 | 396.1 | 9.02 | 1.79 | 3.471 | 2.525 | **1.37** | 1.296 |
| slow | 57 | 31 | I | mode | 6.2326 | 401.8 | 9.02 | 1.81 | 4.215 | 2.489 | **1.69** | 2.343 |
| slow | 57 | 31 | Q | mode | 6.2290 | 402.2 | 9.02 | 1.81 | 4.216 | 2.486 | **1.70** | 2.342 |
| fast | 15 | 16 | I | own | 7.0565 | 903.6 | 6.85 | 3.09 | 2.584 | 1.107 | **2.33** | 2.554 |
| fast | 15 | 16 | I | mode | 7.1145 | 914.4 | 6.85 | 3.13 | 3.135 | 1.094 | **2.87** | 3.506 |
| fast | 15 | 16 | Q | mode | 7.1088 | 919.9 | 6.85 | 3.15 | 3.135 | 1.087 | **2.88** | 3.508 |
| fast | 15 | 23 | I | own | 6.8686 | 861.9 | 6.85 | 2.95 | 2.589 | 1.160 | **2.23** | 2.341 |
| fast | 15 | 23 | I | mode | 6.9264 | 872.5 | 6.85 | 2.99 | 3.150 | 1.146 | **2.75** | 3.261 |
| fast | 15 | 23 | Q | mode | 6.9212 | 877.7 | 6.85 | 3.01 | 3.151 | 1.139 | **2.77** | 3.269 |
| fast | 15 | 0 | I | own | 7.5415 | 1038.8 | 6.85 | 3.56 | 2.572 | 0.963 | **2.67** | 3.178 |
| fast | 15 | 0 | I | mode | 7.5998 | 1051.0 | 6.85 | 3.60 | 3.097 | 0.951 | **3.26** | 4.204 |
| fast | 15 | 0 | Q | mode | 7.5926 | 1057.4 | 6.85 | 3.62 | 3.098 | 0.946 | **3.28** | 4.210 |
| fast | 15 | 31 | I | own | 6.6834 | 818.2 | 6.85 | 2.80 | 2.594 | 1.222 | **2.12** | 2.130 |
| fast | 15 | 31 | I | mode | 6.7409 | 828.4 | 6.85 | 2.84 | 3.166 | 1.207 | **2.62** | 3.022 |
| fast | 15 | 31 | Q | mode | 6.7362 | 833.2 | 6.85 | 2.85 | 3.167 | 1.200 | **2.64** | 3.025 |
| fast | 28 | 16 | I | own | 7.0323 | 899.0 | 9.52 | 4.28 | 3.706 | 1.112 | **3.33** | 4.474 |
| fast | 28 | 16 | I | mode | 7.1129 | 914.1 | 9.52 | 4.35 | 4.473 | 1.094 | **4.09** | 5.771 |
| fast | 28 | 16 | Q | mode | 7.1072 | 919.6 | 9.52 | 4.38 | 4.474 | 1.087 | **4.11** | 5.767 |
| fast | 28 | 23 | I | own | 6.8456 | 857.7 | 9.52 | 4.08 | 3.713 | 1.166 | **3.18** | 4.161 |
| fast | 28 | 23 | I | mode | 6.9259 | 872.4 | 9.52 | 4.15 | 4.493 | 1.146 | **3.92** | 5.416 |
| fast | 28 | 23 | Q | mode | 6.9207 | 877.6 | 9.52 | 4.18 | 4.494 | 1.139 | **3.94** | 5.421 |
| fast | 28 | 0 | I | own | 7.5138 | 1033.0 | 9.52 | 4.92 | 3.692 | 0.968 | **3.81** | 5.360 |
| fast | 28 | 0 | I | mode | 7.5951 | 1050.0 | 9.52 | 5.00 | 4.423 | 0.952 | **4.64** | 6.762 |
| fast | 28 | 0 | Q | mode | 7.5879 | 1056.4 | 9.52 | 5.03 | 4.424 | 0.947 | **4.67** | 6.756 |
| fast | 28 | 31 | I | own | 6.6616 | 814.3 | 9.52 | 3.88 | 3.719 | 1.228 | **3.03** | 3.857 |
| fast | 28 | 31 | I | mode | 6.7414 | 828.5 | 9.52 | 3.94 | 4.515 | 1.207 | **3.74** | 5.073 |
| fast | 28 | 31 | Q | mode | 6.7368 | 833.3 | 9.52 | 3.97 | 4.515 | 1.200 | **3.76** | 5.071 |

## Runs beside the design (docs/results/osc.md, section Start-up margin and start-ups under mismatch)

At slow alone, the script of commit dd784bb (unchanged since; each command line names the commit that was HEAD when its run ended).  The core
variants are a copy of the leaf netlist with only the four cross-coupled devices' width and
junction areas changed (8 fingers of 4 or 5 um in place of 3 um); no such netlist is in the
project.

### The osc bench's deck: the tanks' other loads left out

`python3 benches/blocks/qosc_margin.py --corner slow --no-loads --codes 28 --banks 16,31,0 --workdir build/margin_var/noloads --out build/margin_var/noloads.md`, commit dd784bb

| corner | amp code | v(i_p) (V) | core device gm / gds / ids (mS, mS, mA) |
|---|---|---|---|
| slow, no loads | 28 | 1.1336 | 6.534 / 0.409 / 0.938 |

| corner | amp code | bank code | tank | core drive | f0 (GHz) | Rp_diff (ohm) | gm, one device (mS) | gm Rp/2 | G_core (mS) | 1/Rp (mS) | margin G_core Rp | growth (1/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow, no loads | 28 | 16 | I | own | 6.7066 | 476.3 | 6.53 | 1.56 | 2.435 | 2.099 | **1.16** | 0.536 |
| slow, no loads | 28 | 16 | I | mode | 6.7494 | 481.0 | 6.53 | 1.57 | 2.929 | 2.079 | **1.41** | 1.350 |
| slow, no loads | 28 | 16 | Q | mode | 6.7494 | 481.0 | 6.53 | 1.57 | 2.929 | 2.079 | **1.41** | 1.350 |
| slow, no loads | 28 | 31 | I | own | 6.2933 | 419.2 | 6.53 | 1.37 | 2.444 | 2.385 | **1.02** | 0.083 |
| slow, no loads | 28 | 31 | I | mode | 6.3360 | 423.5 | 6.53 | 1.38 | 2.962 | 2.361 | **1.25** | 0.844 |
| slow, no loads | 28 | 31 | Q | mode | 6.3360 | 423.5 | 6.53 | 1.38 | 2.962 | 2.361 | **1.25** | 0.844 |
| slow, no loads | 28 | 0 | I | own | 7.2575 | 566.5 | 6.53 | 1.85 | 2.424 | 1.765 | **1.37** | 1.228 |
| slow, no loads | 28 | 0 | I | mode | 7.3003 | 571.9 | 6.53 | 1.87 | 2.889 | 1.749 | **1.65** | 2.114 |
| slow, no loads | 28 | 0 | Q | mode | 7.3003 | 571.9 | 6.53 | 1.87 | 2.889 | 1.749 | **1.65** | 2.114 |

### Reset codes 31, 34 and 36

`python3 benches/blocks/qosc_margin.py --corner slow --codes 31,34,36 --banks 16,31,0 --workdir build/margin_var/codes --out build/margin_var/codes.md`, commit dd784bb

| corner | amp code | v(i_p) (V) | core device gm / gds / ids (mS, mS, mA) |
|---|---|---|---|
| slow | 31 | 1.1330 | 6.870 / 0.423 / 1.021 |
| slow | 34 | 1.1324 | 7.184 / 0.436 / 1.103 |
| slow | 36 | 1.1321 | 7.382 / 0.445 / 1.157 |

| corner | amp code | bank code | tank | core drive | f0 (GHz) | Rp_diff (ohm) | gm, one device (mS) | gm Rp/2 | G_core (mS) | 1/Rp (mS) | margin G_core Rp | growth (1/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | 31 | 16 | I | own | 6.5844 | 448.4 | 6.87 | 1.54 | 2.576 | 2.230 | **1.16** | 0.535 |
| slow | 31 | 16 | I | mode | 6.6294 | 452.9 | 6.87 | 1.56 | 3.104 | 2.208 | **1.41** | 1.376 |
| slow | 31 | 16 | Q | mode | 6.6249 | 453.4 | 6.87 | 1.56 | 3.105 | 2.206 | **1.41** | 1.378 |
| slow | 31 | 31 | I | own | 6.1909 | 397.8 | 6.87 | 1.37 | 2.586 | 2.514 | **1.03** | 0.099 |
| slow | 31 | 31 | I | mode | 6.2358 | 402.1 | 6.87 | 1.38 | 3.138 | 2.487 | **1.26** | 0.887 |
| slow | 31 | 31 | Q | mode | 6.2322 | 402.5 | 6.87 | 1.38 | 3.138 | 2.484 | **1.26** | 0.891 |
| slow | 31 | 0 | I | own | 7.1049 | 526.2 | 6.87 | 1.81 | 2.566 | 1.901 | **1.35** | 1.192 |
| slow | 31 | 0 | I | mode | 7.1499 | 531.3 | 6.87 | 1.83 | 3.064 | 1.882 | **1.63** | 2.101 |
| slow | 31 | 0 | Q | mode | 7.1442 | 531.6 | 6.87 | 1.83 | 3.064 | 1.881 | **1.63** | 2.102 |
| slow | 34 | 16 | I | own | 6.5814 | 448.1 | 7.18 | 1.61 | 2.706 | 2.232 | **1.21** | 0.734 |
| slow | 34 | 16 | I | mode | 6.6285 | 452.8 | 7.18 | 1.63 | 3.260 | 2.208 | **1.48** | 1.612 |
| slow | 34 | 16 | Q | mode | 6.6241 | 453.3 | 7.18 | 1.63 | 3.260 | 2.206 | **1.48** | 1.615 |
| slow | 34 | 31 | I | own | 6.1884 | 397.6 | 7.18 | 1.43 | 2.716 | 2.515 | **1.08** | 0.275 |
| slow | 34 | 31 | I | mode | 6.2353 | 402.0 | 7.18 | 1.44 | 3.295 | 2.487 | **1.32** | 1.100 |
| slow | 34 | 31 | Q | mode | 6.2317 | 402.5 | 7.18 | 1.45 | 3.295 | 2.485 | **1.33** | 1.103 |
| slow | 34 | 0 | I | own | 7.1015 | 525.8 | 7.18 | 1.89 | 2.696 | 1.902 | **1.42** | 1.421 |
| slow | 34 | 0 | I | mode | 7.1486 | 531.2 | 7.18 | 1.91 | 3.218 | 1.883 | **1.71** | 2.372 |
| slow | 34 | 0 | Q | mode | 7.1429 | 531.4 | 7.18 | 1.91 | 3.218 | 1.882 | **1.71** | 2.372 |
| slow | 36 | 16 | I | own | 6.5796 | 447.9 | 7.38 | 1.65 | 2.788 | 2.233 | **1.25** | 0.857 |
| slow | 36 | 16 | I | mode | 6.6280 | 452.8 | 7.38 | 1.67 | 3.358 | 2.209 | **1.52** | 1.762 |
| slow | 36 | 16 | Q | mode | 6.6236 | 453.2 | 7.38 | 1.67 | 3.358 | 2.206 | **1.52** | 1.764 |
| slow | 36 | 31 | I | own | 6.1868 | 397.4 | 7.38 | 1.47 | 2.798 | 2.516 | **1.11** | 0.386 |
| slow | 36 | 31 | I | mode | 6.2350 | 402.0 | 7.38 | 1.48 | 3.394 | 2.488 | **1.36** | 1.234 |
| slow | 36 | 31 | Q | mode | 6.2314 | 402.4 | 7.38 | 1.49 | 3.394 | 2.485 | **1.37** | 1.237 |
| slow | 36 | 0 | I | own | 7.0993 | 525.5 | 7.38 | 1.94 | 2.777 | 1.903 | **1.46** | 1.563 |
| slow | 36 | 0 | I | mode | 7.1478 | 531.1 | 7.38 | 1.96 | 3.315 | 1.883 | **1.76** | 2.543 |
| slow | 36 | 0 | Q | mode | 7.1420 | 531.3 | 7.38 | 1.96 | 3.315 | 1.882 | **1.76** | 2.542 |

### Core devices 32 um (8 x 4 um)

`python3 benches/blocks/qosc_margin.py --corner slow --codes 28 --banks 16,31,0 --netlist VARIANT/core32.spice --workdir build/margin_var/core32 --out build/margin_var/core32.md`, commit dd784bb

| corner | amp code | v(i_p) (V) | core device gm / gds / ids (mS, mS, mA) |
|---|---|---|---|
| slow | 28 | 1.1335 | 7.434 / 0.490 / 0.956 |

| corner | amp code | bank code | tank | core drive | f0 (GHz) | Rp_diff (ohm) | gm, one device (mS) | gm Rp/2 | G_core (mS) | 1/Rp (mS) | margin G_core Rp | growth (1/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | 28 | 16 | I | own | 6.4819 | 437.9 | 7.43 | 1.63 | 2.847 | 2.283 | **1.25** | 0.845 |
| slow | 28 | 16 | I | mode | 6.5247 | 442.3 | 7.43 | 1.64 | 3.354 | 2.261 | **1.48** | 1.628 |
| slow | 28 | 16 | Q | mode | 6.5205 | 442.7 | 7.43 | 1.65 | 3.354 | 2.259 | **1.48** | 1.630 |
| slow | 28 | 31 | I | own | 6.1053 | 389.7 | 7.43 | 1.45 | 2.856 | 2.566 | **1.11** | 0.387 |
| slow | 28 | 31 | I | mode | 6.1480 | 393.7 | 7.43 | 1.46 | 3.385 | 2.540 | **1.33** | 1.122 |
| slow | 28 | 31 | Q | mode | 6.1446 | 394.2 | 7.43 | 1.47 | 3.385 | 2.537 | **1.33** | 1.125 |
| slow | 28 | 0 | I | own | 6.9771 | 511.5 | 7.43 | 1.90 | 2.836 | 1.955 | **1.45** | 1.523 |
| slow | 28 | 0 | I | mode | 7.0200 | 516.5 | 7.43 | 1.92 | 3.316 | 1.936 | **1.71** | 2.368 |
| slow | 28 | 0 | Q | mode | 7.0146 | 516.8 | 7.43 | 1.92 | 3.316 | 1.935 | **1.71** | 2.368 |

### Core devices 40 um (8 x 5 um)

`python3 benches/blocks/qosc_margin.py --corner slow --codes 28 --banks 16,31,0 --netlist VARIANT/core40.spice --workdir build/margin_var/core40 --out build/margin_var/core40.md`, commit 1dfa93d

| corner | amp code | v(i_p) (V) | core device gm / gds / ids (mS, mS, mA) |
|---|---|---|---|
| slow | 28 | 1.1334 | 8.160 / 0.563 / 0.969 |

| corner | amp code | bank code | tank | core drive | f0 (GHz) | Rp_diff (ohm) | gm, one device (mS) | gm Rp/2 | G_core (mS) | 1/Rp (mS) | margin G_core Rp | growth (1/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | 28 | 16 | I | own | 6.3825 | 427.8 | 8.16 | 1.75 | 3.174 | 2.338 | **1.36** | 1.217 |
| slow | 28 | 16 | I | mode | 6.4253 | 432.1 | 8.16 | 1.76 | 3.687 | 2.314 | **1.59** | 1.985 |
| slow | 28 | 16 | Q | mode | 6.4213 | 432.6 | 8.16 | 1.76 | 3.687 | 2.312 | **1.59** | 1.987 |
| slow | 28 | 31 | I | own | 6.0217 | 381.6 | 8.16 | 1.56 | 3.183 | 2.620 | **1.21** | 0.733 |
| slow | 28 | 31 | I | mode | 6.0643 | 385.7 | 8.16 | 1.57 | 3.718 | 2.592 | **1.43** | 1.455 |
| slow | 28 | 31 | Q | mode | 6.0610 | 386.2 | 8.16 | 1.58 | 3.718 | 2.590 | **1.44** | 1.458 |
| slow | 28 | 0 | I | own | 6.8542 | 497.4 | 8.16 | 2.03 | 3.164 | 2.010 | **1.57** | 1.925 |
| slow | 28 | 0 | I | mode | 6.8971 | 502.3 | 8.16 | 2.05 | 3.650 | 1.991 | **1.83** | 2.752 |
| slow | 28 | 0 | Q | mode | 6.8920 | 502.7 | 8.16 | 2.05 | 3.650 | 1.989 | **1.83** | 2.752 |

