tspc: tspc_div4 count, Gray state and delays at the feedback and reference rates
* ----------------------------------------------------------------------------
* tspc_tb.spice  TSPC divide-by-four testbench
* ----------------------------------------------------------------------------

* copy 0 has a supply of its own, so that its power is read alone
VDD    vdd   0     {vdd}
VDD0   vdd0  0     {vdd}

* ----------------------------------------------------------------------------
* clock drive, 40 ps edges behind 50 ohm, as from cml2cmos
* ----------------------------------------------------------------------------
VCK    src   0     pulse(0 {vdd} 100p 40p 40p 237.8p 555.6p)
RCK0   src   in0   50
RCK1   src   in1   50
RCK2   src   in2   50
RCK3   src   in3   50
RCK4   src   in4   50
RCK5   src   in5   50

* ----------------------------------------------------------------------------
* six copies: the four states of the pair, and two starts no running divider holds
* ----------------------------------------------------------------------------
XDIV0  in0   out0  gx0   gy0   vdd0  0     tspc_div4
XDIV1  in1   out1  gx1   gy1   vdd   0     tspc_div4
XDIV2  in2   out2  gx2   gy2   vdd   0     tspc_div4
XDIV3  in3   out3  gx3   gy3   vdd   0     tspc_div4
XDIV4  in4   out4  gx4   gy4   vdd   0     tspc_div4
XDIV5  in5   out5  gx5   gy5   vdd   0     tspc_div4

* copy c starts at count c, (gray1, gray0) = (y, x)
.ic v(xdiv0.x)=0      v(xdiv0.y)=0
.ic v(xdiv1.x)={vdd}  v(xdiv1.y)=0
.ic v(xdiv2.x)={vdd}  v(xdiv2.y)={vdd}
.ic v(xdiv3.x)=0      v(xdiv3.y)={vdd}

* every node of both flops at mid-rail
.ic v(xdiv4.xgray0.a)={vdd/2} v(xdiv4.xgray0.b)={vdd/2} v(xdiv4.x)={vdd/2} v(xdiv4.xb)={vdd/2}
.ic v(xdiv4.xgray1.a)={vdd/2} v(xdiv4.xgray1.b)={vdd/2} v(xdiv4.y)={vdd/2} v(xdiv4.yb)={vdd/2}
.ic v(xdiv4.xdrv.outb)={vdd/2} v(out4)={vdd/2} v(gx4)={vdd/2} v(gy4)={vdd/2}

* every stage of both flops against its own input
.ic v(xdiv5.xgray0.a)=0 v(xdiv5.xgray0.b)=0 v(xdiv5.x)={vdd} v(xdiv5.xb)={vdd}
.ic v(xdiv5.xgray1.a)=0 v(xdiv5.xgray1.b)=0 v(xdiv5.y)=0     v(xdiv5.yb)=0

* PFD or logic input estimate and route
CL0    out0  0     10f
CL1    out1  0     10f
CL2    out2  0     10f
CL3    out3  0     10f
CL4    out4  0     10f
CL5    out5  0     10f

.control
option method=trap
let vh = @vdd[dc]
let h = vh/2

* ----------------------------------------------------------------------------
* rates: 1.8 GHz above the 1.64 GHz feedback rate, 409.4 MHz the highest reference
* ----------------------------------------------------------------------------
* Each rate's figures are kept in variables, since every run starts a plot of
* its own, and printed together at the end.
let period_1g8 = 555.6e-12
let period_0g4 = 2.4426e-9
let step_1g8   = 1e-12
let step_0g4   = 2e-12
let limit_1g8  = 2e-12
let limit_0g4  = 5e-12
let edges_1g8  = 40
let edges_0g4  = 24
let settle     = 2

foreach rate 1g8 0g4
  let period = period_$rate
  let tstep = step_$rate
  let limit = limit_$rate
  let edges = edges_$rate
  let high_time = period/2 - 40e-12
  let stop = 100e-12 + (edges + 1)*period
  alter @vck[pulse] = [ 0 $&vh 100p 40p 40p $&high_time $&period ]
  tran $&tstep $&stop 0 $&limit

  * counts after the first 2 ns, as before the Gray state
  let n = length(time)
  let late = time[1,n-1] gt 2n
  let ck = v(in0)
  let up = (ck[1,n-1] gt h) * (ck[0,n-2] le h) * late
  let clock_count_$rate = mean(up)*length(up)
  let o = v(out0)
  let up = (o[1,n-1] gt h) * (o[0,n-2] le h) * late
  let out0_count_$rate = mean(up)*length(up)
  let o = v(out1)
  let up = (o[1,n-1] gt h) * (o[0,n-2] le h) * late
  let out1_count_$rate = mean(up)*length(up)
  let o = v(out2)
  let up = (o[1,n-1] gt h) * (o[0,n-2] le h) * late
  let out2_count_$rate = mean(up)*length(up)
  let o = v(out3)
  let up = (o[1,n-1] gt h) * (o[0,n-2] le h) * late
  let out3_count_$rate = mean(up)*length(up)
  print clock_count_$rate out0_count_$rate out1_count_$rate out2_count_$rate out3_count_$rate

  * power of one divider, its gray drivers and 10 fF on out
  let t_from = 2n
  meas tran idd0 avg i(vdd0) from=$&t_from to=$&stop > /dev/null
  let power = -1e6*idd0*vh
  set power$rate = "$&power"
  meas tran out_low min v(out0) from=$&t_from to=$&stop > /dev/null
  meas tran out_high max v(out0) from=$&t_from to=$&stop > /dev/null
  set low$rate = "$&out_low"
  set high$rate = "$&out_high"

  * delays at 50%, each output edge against the input edge before it
  foreach wave out0 gx0 gy0
    foreach edge rise fall
      meas tran t_out when v($wave)=$&h $edge=3 > /dev/null
      let t_window = t_out - period
      meas tran t_in when v(in0)=$&h rise=1 td=$&t_window > /dev/null
      let delay = 1e12*(t_out - t_in)
      set delay$wave$edge$rate = "$&delay"
    end
  end

  * --------------------------------------------------------------------------
  * Gray sequence, one sample before each input edge
  * --------------------------------------------------------------------------
  * The state after edge k-1 is read 25 ps before the 50% point of edge k,
  * and the gray crossings are counted over the whole cycle after each edge,
  * so a glitch anywhere in the cycle counts. The first settle steps are left
  * out of the error count, and start_edges gives the last step that failed,
  * apart for the four states of the pair and for the two other starts.
  linearize v(gx0) v(gy0) v(out0) v(gx1) v(gy1) v(out1) v(gx2) v(gy2) v(out2) v(gx3) v(gy3) v(out3) v(gx4) v(gy4) v(out4) v(gx5) v(gy5) v(out5)
  let n = length(time)
  let low_level = 0.1*vh
  let high_level = 0.9*vh
  let errors = 0
  let start_states = 0
  let start_escape = 0
  let changes_max = 0
  foreach copy 0 1 2 3 4 5
    let gx = v(gx$copy)
    let gy = v(gy$copy)
    let go = v(out$copy)
    let cross_x = abs((gx[1,n-1] gt h) - (gx[0,n-2] gt h))
    let cross_y = abs((gy[1,n-1] gt h) - (gy[0,n-2] gt h))
    let last_bad = 0
    let count_before = 0
    let valid_before = 0
    let k = 0
    while k le edges
      let index = floor((95e-12 + k*period)/tstep + 0.5)
      let sx = gx[index]
      let sy = gy[index]
      let so = go[index]
      let valid = ((sx lt low_level) + (sx gt high_level)) * ((sy lt low_level) + (sy gt high_level)) * ((so lt low_level) + (so gt high_level))
      let bx = sx gt h
      let by = sy gt h
      let count = (1 - by)*bx + by*(3 - bx)
      if k gt 0
        let first = floor((120e-12 + (k - 1)*period)/tstep + 0.5)
        let last = floor((120e-12 + k*period)/tstep + 0.5) - 1
        let changes = (mean(cross_x[first,last]) + mean(cross_y[first,last]))*(last - first + 1)
        let expected = count_before + 1 - 4*(count_before eq 3)
        let good = valid * valid_before * (count eq expected) * ((so gt h) eq (count lt 2)) * (changes eq 1)
        if good eq 0
          let last_bad = k
          if k gt settle
            let errors = errors + 1
          end
        end
        if k gt settle
          let changes_max = max(changes_max, changes)
        end
      end
      let count_before = count
      let valid_before = valid
      let k = k + 1
    end
    if $copy lt 4
      let start_states = max(start_states, last_bad)
    else
      let start_escape = max(start_escape, last_bad)
    end
  end
  set errors$rate = "$&errors"
  set states$rate = "$&start_states"
  set escape$rate = "$&start_escape"
  set changes$rate = "$&changes_max"
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
let power_1g8_uw = $power1g8
let power_0g4_uw = $power0g4
print power_1g8_uw power_0g4_uw
let out_low_v = $low0g4
let out_high_v = $high0g4
print out_low_v out_high_v

let delay_out_rise_1g8_ps   = $delayout0rise1g8
let delay_out_fall_1g8_ps   = $delayout0fall1g8
let delay_gray0_rise_1g8_ps = $delaygx0rise1g8
let delay_gray0_fall_1g8_ps = $delaygx0fall1g8
let delay_gray1_rise_1g8_ps = $delaygy0rise1g8
let delay_gray1_fall_1g8_ps = $delaygy0fall1g8
let delay_out_rise_0g4_ps   = $delayout0rise0g4
let delay_out_fall_0g4_ps   = $delayout0fall0g4
let delay_gray0_rise_0g4_ps = $delaygx0rise0g4
let delay_gray0_fall_0g4_ps = $delaygx0fall0g4
let delay_gray1_rise_0g4_ps = $delaygy0rise0g4
let delay_gray1_fall_0g4_ps = $delaygy0fall0g4
print delay_out_rise_1g8_ps delay_out_fall_1g8_ps delay_gray0_rise_1g8_ps delay_gray0_fall_1g8_ps
print delay_gray1_rise_1g8_ps delay_gray1_fall_1g8_ps
print delay_out_rise_0g4_ps delay_out_fall_0g4_ps delay_gray0_rise_0g4_ps delay_gray0_fall_0g4_ps
print delay_gray1_rise_0g4_ps delay_gray1_fall_0g4_ps

let gray_changes_per_edge_1g8 = $changes1g8
let gray_changes_per_edge_0g4 = $changes0g4
let start_edges_states_1g8 = $states1g8
let start_edges_states_0g4 = $states0g4
let start_edges_escape_1g8 = $escape1g8
let start_edges_escape_0g4 = $escape0g4
let gray_errors_1g8 = $errors1g8
let gray_errors_0g4 = $errors0g4
let gray_errors = gray_errors_1g8 + gray_errors_0g4
print gray_changes_per_edge_1g8 gray_changes_per_edge_0g4
print start_edges_states_1g8 start_edges_states_0g4 start_edges_escape_1g8 start_edges_escape_0g4
print gray_errors_1g8 gray_errors_0g4 gray_errors
.endc
.end
