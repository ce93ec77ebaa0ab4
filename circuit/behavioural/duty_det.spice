* ----------------------------------------------------------------------------
* duty_det.spice  behavioural duty detector, averaged sign
* ----------------------------------------------------------------------------
.subckt duty_det inp inn chop clk dout vcc vdd vss
.param average=10n

Caverage mean vss 1p
Raverage mean vss 1e9
Baverage vss mean I = 1p/average * (tanh(v(inp,inn)/0.02) - v(mean,vss))
Bout     outd vss V = v(vdd,vss)*0.5*(1 + tanh(v(mean,vss)/0.01))
Rout     outd dout 1k
.ends duty_det
