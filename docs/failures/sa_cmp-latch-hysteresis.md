# sa_cmp: a NAND latch straight on the regeneration nodes gave the comparator memory

**What failed.** The first sa_cmp drove its SR latch of two NAND2 gates directly from the
StrongARM's regeneration nodes xp/xn. At 0.45 V and 1.0 V input common mode, at tt and fast,
the comparator kept its previous decision for input differences of 5 mV of the opposite sign
(tt, 1.0 V: every decision high; fast, 1.0 V: every decision low), although the schematic is
symmetric and has no mismatch.

**Cause.** A NAND input's gate capacitance depends on the gate's state: the latch that holds
"high" loads xp and xn differently (the series NMOS under each input is on in one gate and off
in the other), so the side that won last time is the lighter-loaded one at the next decision.
With about 10 fF on each regeneration node, a fraction of a femtofarad of difference is worth
several millivolts of input.

**Fix.** Two identical buffer inverters (xpb = NOT xp, xnb = NOT xn) between the regeneration
nodes and the latch, which became a NOR SR latch with active-high inputs. Both inverters are in
the same state at every precharge, so xp and xn always see the same load.

**Run that showed it.** A scratch transient of sa_cmp at 109.375 MHz with 1 kohm sources, input
steps of +5, -5 and +1 mV at 0.45 and 1.0 V common mode, tt/slow/fast; after the fix every
decision followed the sign (the same check is now the offset-and-hysteresis part of
benches/blocks/pfd_tb.py, which tries each input after a strong high and a strong low
decision). A first copy of that scratch bench also had a 1 kohm source on in_p only and an
ideal source on in_n; the kick-back then appeared on one side only and acted as an offset, so
the bench now uses equal source resistances on both inputs.
