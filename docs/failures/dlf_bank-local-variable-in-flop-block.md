# dlf_bank: a local variable inside the clocked block

**What failed.** The first dlf_bank computed the next successive-approximation code in a
variable declared inside its `always_ff` block. Icarus simulated it correctly, but Yosys
(read_slang, `synth -top iresclk_ctrl`) warned "asynchronous load value missing for variable
c": the variable was inferred as a flop with no reset value, and the netlist need not match the
simulation.

**Cause.** A variable that is written in a clocked block with an asynchronous reset becomes
a register unless every path writes it before reading; synthesis treats it as state.

**Fix.** The next code (`sar_next`) and the vote (`e_tot`, `l_tot`, `vote_early`) are now
computed in `always_comb`/`assign` outside the clocked block. Yosys then reports 0 warnings and
tests/cases/rtl/tb_dlf_bank.sv passes unchanged.

**Run that showed it.** `yosys -p "read_slang rtl/*.sv --top iresclk_ctrl; synth -top
iresclk_ctrl; stat"`.
