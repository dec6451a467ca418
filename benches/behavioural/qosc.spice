* behavioural qosc: tanh transconductors, coupling through an RC lag (bench stand-in)
.subckt qosc i_p i_n q_p q_n icore icpl vdd vss
.param vlin=0.08
* core pairs: the device on the _p side has its gate on the _n side (positive feedback)
Gip i_p vss cur='v(icore)*1e-3/2*(1+tanh((v(i_n)-v(i_p))/vlin))'
Gin i_n vss cur='v(icore)*1e-3/2*(1+tanh((v(i_p)-v(i_n))/vlin))'
Gqp q_p vss cur='v(icore)*1e-3/2*(1+tanh((v(q_n)-v(q_p))/vlin))'
Gqn q_n vss cur='v(icore)*1e-3/2*(1+tanh((v(q_p)-v(q_n))/vlin))'
* coupling: the Q tank's pair is driven by I (gate on i_p pulls q_p), the I tank's by Q
* crossed (gate on q_p pulls i_n); each gate signal through an RC lag, the coupling delay
Rdip i_p dip 1k
Cdip dip vss 5f
Rdin i_n din 1k
Cdin din vss 5f
Rdqp q_p dqp 1k
Cdqp dqp vss 5f
Rdqn q_n dqn 1k
Cdqn dqn vss 5f
Gcqp q_p vss cur='v(icpl)*1e-3/2*(1+tanh((v(dip)-v(din))/vlin))'
Gcqn q_n vss cur='v(icpl)*1e-3/2*(1+tanh((v(din)-v(dip))/vlin))'
Gcip i_p vss cur='v(icpl)*1e-3/2*(1+tanh((v(dqn)-v(dqp))/vlin))'
Gcin i_n vss cur='v(icpl)*1e-3/2*(1+tanh((v(dqp)-v(dqn))/vlin))'
Cpi i_p vss 40f
Cni i_n vss 40f
Cpq q_p vss 40f
Cnq q_n vss 40f
.ends qosc
