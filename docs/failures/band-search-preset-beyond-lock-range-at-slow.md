# Preset -1 lay beyond the lock range at slow, and the lock flag rose on a loop that slipped

**Seen.** A closed-loop run at slow (the whole iresclk_analog on transistors, the shipped
RTL under d_cosim, 51 steps a clock period; its preset written 37 ns before inj_en; not one
of this bench's runs, whose deck is not in the project) started from code 3, preset -1 from
band search's code 4, some 53 MHz above the clock and still rising as the bank settled. The
lock flag rose 22.0 comparison cycles after inj_en, but the phase against the clock never
settled: it drifted 0.5 to 0.9 degree a ns, slipped a whole cycle about 110 ns after inj_en,
and the spur at 218.75 MHz was -26 dBc (the beat). The same run at 40 steps a period pulled
in slowly, its phase within 5 degrees of its end value only from cycle 27.9, after the flag.
The lock bench passed there: its closed loop steps at 1/40 of a clock period, where the
simulated oscillator runs 0.21 % slow against the lean deck's band search at 1/50, which put
code 3 some 5 MHz nearer the clock, and its preset code is in the bank from the operating
point on. The datasheet's preset margin had said as much: 1.02 of the half lock range at
slow with the clock at 7.0 GHz, 1.22 with the clock anywhere in band search's window, against
the 0.8 aimed at (section Preset margin, "Not met at slow", at c665453).

**Cause.** Three things together.
- Band search's rule: rtl/dlf_bank.sv ended on c, the highest code still above the clock, so
  the oscillator sat anywhere from 0 to a whole bank step above it, and a preset one code
  higher in frequency (preset -1) from 1 to 2 steps above it: up to some 72 MHz at slow,
  where a step is 36 to 39 MHz.
- The lock range at slow: at the injection code then in use, 32, the bank bench's half lock
  range was 72.56 MHz at slow (91.35 at tt, 109.83 at fast; `signoff sim signoff/iresclk.toml
  bank --corner C -j 1` at c665453, schematic, cap_bank extracted), and narrower on the side
  a preset -1 needs, with the clock below the oscillator (at code 4, from the run above: 60.3
  MHz, against 74.4 MHz with the clock above). The slow corner's injection is the weakest: the pair's
  fundamental on the locked tank is 0.535 mA there against 0.754 at tt (the datasheet's
  section Injection path), its devices in triode for more of the cycle.
- The lock flag's beat rule (rtl/lock_det.sv: a net travel of 2 phase-sampler states, 143 ps,
  within 8 samples, 73 ns) cannot see a drift of 0.5 to 0.9 degree a ns, 0.2 to 0.37 of a
  state in its window, so it took a loop just beyond its lock edge for a locked one. No
  rule that must raise the flag within 30 comparison cycles can tell such a loop from a
  locked one (the logic bench's seeded starts 1 % beyond the lock edge: a listed miss).

**Fix.** The preset is kept well inside the lock range at every corner, so that the loop
settles long before the earliest flag (22 cycles):
- band search ends on the nearer code of its bracket (rtl/dlf_bank.sv, step 3): at c+1 and
  at c the phase sampler's travel over 64 samples, injection gated, gives each code's offset
  from the clock with its sign (1.17 states a MHz), and the search ends on the smaller one;
  a wrong vote of the neighbour check (a bang-bang vote at 24.5 MHz off went wrong in the
  logic bench's first run of this step, which then ended a code off) is undone by walking on
  the travel's sign. The oscillator now ends within half a step of the clock, a preset
  within 1.5 steps;
- the injection code in use is 48 (the logic's reset value of INJ, rtl/regs.sv, and every
  bench's code, benches/spice.py INJ_CODE): the bank bench's half lock range at slow 91.26
  MHz (`signoff sim signoff/iresclk.toml bank --corner C -j 1` on copies of ecdae2c with the
  bank bench's injection code at 48, 2026-12-22, schematic, cap_bank extracted: 118.86 /
  91.26 / 141.35 MHz at tt / slow / fast, the smallest of the three in-band codes); 48 rather
  than 63 leaves the register 15 codes to raise it; copies at 56 and 63 gave 99.34 and 105.78
  MHz at slow.
The preset margin of `python3 benches/preset_margin.py` on those runs, the nearer code's
rule: 0.35 / 0.39 / 0.26 with the clock at 7.0 GHz and 0.47 / 0.65 / 0.33 with the clock
anywhere in 6.85 to 7.15 GHz (tt / slow / fast), against 0.72 / 1.02 / 0.60 and 0.79 / 1.22 /
0.60 before. Either change alone leaves slow above 0.8: the nearer code at injection code 32
gives 0.82 over the band, and code 48 with the old rule 0.97 (code 63: 0.84).

lock_det is unchanged: a flag rule that must rise within 30 cycles cannot see a loop beyond
its lock edge, so the design keeps the loop away from that edge instead. The lock bench has a
row of its own at slow, preset -1, both decks at 50 steps a clock period
(lock_time_slow_step50, lock_flag_time_slow_step50, signoff/iresclk.toml), where a flag
before the phase has settled, or a cycle slipped after it, is a false lock with no figure.
In the CI run of 9dded0c (`.ci/run` in a fresh clone, 2026-12-22; schematic, cap_bank
extracted) band search ended on codes 13 / 5 / 23 at tt / slow / fast, every lock run locked
in 1 to 3 cycles with the flag at 22 or 23, slow's preset -1 (code 4, 35.4 MHz above the clock)
in 2 cycles at 40 steps a period and 3 at 50; at 80 steps a period in both decks (on the
working tree of 70ce440) every corner and both presets locked in 1 or 2 cycles (the datasheet's
sections Lock runs and Preset margin; docs/results/lock.md). What the code 48 costs: 0.38 mA
more in each injecting DAC (23.52 mW at tt against 23.07), and the locked tank's peak 9 to 37
mV higher, which adds to the tank's known excess over the devices' 1.6 V rating (the
datasheet's section Device stress, not met before this change either).
