* behavioural qosc: tanh transconductors, coupling through an RC lag (bench stand-in)
* Matched to the transistor leaf at tt (schematic): the coupling RC is the leaf's (2.43 kohm,
* about 15.5 fF with the gate: -59 degrees at 7 GHz); 77 fF a side and a differential 2.6 kohm
* (the devices' added capacitance and their loss in triode at the swing's peaks) set the
* free-running frequency and swing in the lock bench's free-running deck with every block as
* its stand-in (the inj_pair, peak_det and cml_buf stand-ins carry their leaves' tank loads):
* code 12 6.999 GHz, i_p 0.742..1.650 V (run folder /tmp/work/beh/free/r5). The lock bench's
* free-running runs with the transistor leaves gave 7.012 / 6.986 GHz at codes 12 / 13 (run
* folder /tmp/work/top/lock_tt1) and i_p 0.69..1.67 V (a loop run with every block as
* transistors, /tmp/work/top/dbg/tr, 30 to 40 ns). With 40 fF, 1 kohm and 5 fF and no loss,
* earlier pre-runs (/tmp/work/beh/all, since rerun) ran at 7.37 GHz (code 11) and 7.30 GHz
* (code 13), i_p 0.43..1.97 V: about ten codes (37 MHz each) above 7.0 GHz
* (docs/failures/behavioural-qosc-frequency-off.md).
.subckt qosc i_p i_n q_p q_n icore icpl vdd vss
.param vlin=0.08
* core pairs: the device on the _p side has its gate on the _n side (positive feedback)
Gip i_p vss cur='v(icore)*1e-3/2*(1+tanh((v(i_n)-v(i_p))/vlin))'
Gin i_n vss cur='v(icore)*1e-3/2*(1+tanh((v(i_p)-v(i_n))/vlin))'
Gqp q_p vss cur='v(icore)*1e-3/2*(1+tanh((v(q_n)-v(q_p))/vlin))'
Gqn q_n vss cur='v(icore)*1e-3/2*(1+tanh((v(q_p)-v(q_n))/vlin))'
* coupling: the Q tank's pair is driven by I (gate on i_p pulls q_p), the I tank's by Q
* crossed (gate on q_p pulls i_n); each gate signal through an RC lag, the coupling delay
Rdip i_p dip 2.43k
Cdip dip vss 15.5f
Rdin i_n din 2.43k
Cdin din vss 15.5f
Rdqp q_p dqp 2.43k
Cdqp dqp vss 15.5f
Rdqn q_n dqn 2.43k
Cdqn dqn vss 15.5f
Gcqp q_p vss cur='v(icpl)*1e-3/2*(1+tanh((v(dip)-v(din))/vlin))'
Gcqn q_n vss cur='v(icpl)*1e-3/2*(1+tanh((v(din)-v(dip))/vlin))'
Gcip i_p vss cur='v(icpl)*1e-3/2*(1+tanh((v(dqn)-v(dqp))/vlin))'
Gcin i_n vss cur='v(icpl)*1e-3/2*(1+tanh((v(dqp)-v(dqn))/vlin))'
Cpi i_p vss 77f
Cni i_n vss 77f
Cpq q_p vss 77f
Cnq q_n vss 77f
Rli i_p i_n 2.6k
Rlq q_p q_n 2.6k
.ends qosc
