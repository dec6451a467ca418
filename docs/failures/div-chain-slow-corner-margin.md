# Divider chains: no margin above the highest code's frequency at the slow corner

**What failed.** The chains (cml_buf, cml_div2, cml2cmos, tspc_div2) divided correctly up to
7.5 GHz at the slow corner (ss, 1.14 V, 125 C) and not at 8.0 GHz, while the highest bank
code runs free at 7.231 GHz there: the chain must divide at 1.1 times that, 7.95 GHz, or
clk_ctl, the logic's clock, may stop while the loop searches the band. At 8.0 GHz the front
end (cml_buf to the second tspc_div2, tank stand-in) showed cml_div2's output at 0.59 V pp
differential, cml2cmos's output between -0.02 and 0.99 V with a duty cycle of 0.42, the
first tspc_div2's output reaching only 0.72 V and the second cell not toggling. At tt and
fast the same front end divided up to 9.0 GHz, the highest tried.

**Cause.** Two stages without speed to spare at the slow corner, each hiding the other:
- cml2cmos's inverters self-bias at their threshold, near vdd/2, where at ss, 1.14 V, 125 C
  both devices have little overdrive; at 4 GHz each stage has a gain of 1 to 2 (scratch
  run: 0.24 V pp at the first gate, 0.53 V after stage 1, 0.57 V after stage 2, 0.64 V after
  stage 3), so with 0.3 V pp a side from cml_div2 the last stage never reached the rails and
  its duty cycle drifted. Wider or narrower inverters moved the loss from one stage to the
  next (a larger second stage loads the first; the output fell to 0.84 V).
- tspc_div2's critical path is the stage-3 PMOS that raises q after y has fallen, and the
  stage-2 stack that lets y fall: with a clean clock (rail pulse through two inverters) at
  the slow corner the old cell divided at 4.0 GHz, gave output periods of 1 and 3 input
  cycles in turn at 4.25 GHz (duty 0.5), and its output reached only 0.48 V at 5 GHz
  (duty 0.45). Uniformly wider cells gain nothing (the tables' rows wn=1 wp=2
  and wn=2 wp=4 both stop between 4 and 5 GHz at slow): each node's own drain capacitance
  grows with its drive.

**Fix.**
- cml_div2: clock transistors 8u (from 6u), data and hold pairs 5u (from 4u), loads kept: the
  output swing at 8.0 GHz, slow, rose from 0.59 to 0.79 V pp differential, and cml2cmos's
  output now swings between -0.03 and 1.12 V with a duty cycle of 0.48. About 0.3 mA more a
  divider at tt.
- tspc_div2: stage-3 PMOS 4u (from 2u), NMOS stacks 3u (stage 2) and 2.5u (stage 3), one
  output inverter instead of two (out = not q, outb = q): two devices fewer in each of the
  twelve cells, and out rises on q's fast falling edge. The cell alone divides to 4.5 GHz at
  the slow corner (50 % duty) and 5.0 GHz (duty 0.42).
- cml2cmos is unchanged.
The front end now divides at 6.0, 8.0 and 8.5 GHz at the slow corner; the whole chains'
counts at the margin points are in docs/results/div.md.

**Run that showed it.** Scratch front-end transients of the decks of benches/blocks/div_tb.py
(front_end, 110 input cycles, tank stand-in through 25 ohm), slow corner, 2026-12-19: at
8.0 GHz with the earlier cells, `div=2 t1=2 t2=X`, divider swing 0.587 V, cml2cmos output
[-0.020, 0.993] V, duty 0.417, first cell's output [-0.024, 0.719] V.
