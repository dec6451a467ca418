# qmon_dac: a single-ended ladder moved the summing node's common mode and bent the transfer

What failed: the first qmon_dac drove one side of the summing node from an R-2R ladder and
the other from a fixed mid-scale replica. The DC sweep of benches/blocks/qmon_tb.py (tt, all
64 codes into qmon_avg and the mixer) gave an integral non-linearity of 11.8 LSB: the steps
near code 63 were about three times those near code 0.

Cause: only one side moved, so the summing node's common mode moved with the code (0.38 V at
code 0, 0.83 V at code 63). The common-mode current ran through qmon_avg into the mixer's
switches, whose source voltage then rose until they turned off, changing the resistance
that the DAC sums against.

Fix: two ladders at complementary codes (the second driven by the inverted bits and
terminated to vdd, so their difference is zero at code 32 exactly) keep the common mode
constant at every code. The same sweep then gave 0.11 LSB of non-linearity and a common mode
of 0.449 V at codes 0, 32 and 63.
