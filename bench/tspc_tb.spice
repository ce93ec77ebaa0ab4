tspc: tspc_div4 at the feedback and reference rates
* ----------------------------------------------------------------------------
* tspc_tb.spice  TSPC divide-by-four testbench
* ----------------------------------------------------------------------------

VDD    vdd   0     {vdd}

* ----------------------------------------------------------------------------
* clock drive, 40 ps edges behind 50 ohm
* ----------------------------------------------------------------------------
.param period=555.6p
VCK    src   0     pulse(0 {vdd} 100p 40p 40p {period/2-40p} {period})
RCK0   src   in0   50
RCK1   src   in1   50
RCK2   src   in2   50
RCK3   src   in3   50

* ----------------------------------------------------------------------------
* four copies from the four output states of the two stages
* ----------------------------------------------------------------------------
XDIV0  in0   out0  vdd   0     tspc_div4
XDIV1  in1   out1  vdd   0     tspc_div4
XDIV2  in2   out2  vdd   0     tspc_div4
XDIV3  in3   out3  vdd   0     tspc_div4
.ic v(xdiv0.xfirst.qb)=0      v(xdiv0.xsecond.qb)=0
.ic v(xdiv1.xfirst.qb)={vdd}  v(xdiv1.xsecond.qb)=0
.ic v(xdiv2.xfirst.qb)=0      v(xdiv2.xsecond.qb)={vdd}
.ic v(xdiv3.xfirst.qb)={vdd}  v(xdiv3.xsecond.qb)={vdd}

* PFD or logic input estimate and route
CL0    out0  0     10f
CL1    out1  0     10f
CL2    out2  0     10f
CL3    out3  0     10f

.control
option method=trap

* ----------------------------------------------------------------------------
* 1.8 GHz, above the 1.64 GHz feedback rate
* ----------------------------------------------------------------------------
tran 1p 12n 0 2p
let n = length(time)
let late = time[1,n-1] gt 2n
let ck = v(in0)
let up = (ck[1,n-1] gt 0.6) * (ck[0,n-2] le 0.6) * late
let clock_count_1g8 = mean(up)*length(up)
let o = v(out0)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out0_count_1g8 = mean(up)*length(up)
let o = v(out1)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out1_count_1g8 = mean(up)*length(up)
let o = v(out2)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out2_count_1g8 = mean(up)*length(up)
let o = v(out3)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out3_count_1g8 = mean(up)*length(up)
print clock_count_1g8 out0_count_1g8 out1_count_1g8 out2_count_1g8 out3_count_1g8
meas tran idd_1g8 avg i(vdd) from=2n to=12n
let power_1g8_uw = -1e6*idd_1g8*v(vdd)[0]/4
print power_1g8_uw

* ----------------------------------------------------------------------------
* 409.4 MHz, the highest reference
* ----------------------------------------------------------------------------
let vh = v(vdd)[0]
alter @vck[pulse] = [ 0 $&vh 100p 40p 40p 1.1813n 2.4426n ]
tran 2p 40n 0 5p
let n = length(time)
let late = time[1,n-1] gt 5n
let ck = v(in0)
let up = (ck[1,n-1] gt 0.6) * (ck[0,n-2] le 0.6) * late
let clock_count_0g4 = mean(up)*length(up)
let o = v(out0)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out0_count_0g4 = mean(up)*length(up)
let o = v(out1)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out1_count_0g4 = mean(up)*length(up)
let o = v(out2)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out2_count_0g4 = mean(up)*length(up)
let o = v(out3)
let up = (o[1,n-1] gt 0.6) * (o[0,n-2] le 0.6) * late
let out3_count_0g4 = mean(up)*length(up)
print clock_count_0g4 out0_count_0g4 out1_count_0g4 out2_count_0g4 out3_count_0g4
meas tran out_low_v min v(out0) from=20n to=40n
meas tran out_high_v max v(out0) from=20n to=40n
.endc
.end
