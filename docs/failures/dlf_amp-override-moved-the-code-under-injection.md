# dlf_amp: the amplitude override moved the code during injection

**What failed.** dlf_amp's override (the register block's OVR bit 1 with OVR_AMP) set the code
to ovr_code in any state but loss of reference, so writing OVR_AMP while locked moved the tail
DAC under injection, unlike the bank's override, which moves the bank code only in band search.

**Cause.** The override branch came before the enable in dlf_amp's flop block.

**Fix (applied, rtl/dlf_amp.sv).** The override lands only while en is high (the sequencer's
AMP state, which the override shortens to one cycle); written in another state it waits for the
next start-up. tb_dlf_amp checks it (override 20 written with en low: the code holds at 12,
and takes 20 once en is high).

**Run that showed it.** Reading rtl/dlf_amp.sv against rtl/dlf_bank.sv (the override branch
near its lines 72 to 75).
