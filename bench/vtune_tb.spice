vtune_tb
* ----------------------------------------------------------------------------
* vtune_tb.spice  forced vctrl against the pump, comparator thresholds
* ----------------------------------------------------------------------------
* Each target (sel 0 to 4) has three copies: pump idle, pump sinking 194 uA
* (dn held on at code 15), and 194 uA sourced into vctrl. The up current is a
* bench source because the replica loop of the pump only defines its source
* current while both sides switch, so up can't be held on alone.

* ---- supplies --------------------------------------------------------------
VDD    vdd    0      {vdd}
VCC    vcc    0      {vcc}

* ---- pump inputs -----------------------------------------------------------
VON    on     0      {vdd}
VOFF   off    0      0

* sel 0 idle
IB0id  vcc    ib0id  100u
XVT0id v0id on 0 0 0 h0id l0id vdd 0 vtune
XCP0id off on off on v0id on on on on ib0id vcc vdd 0 cp
XLPF0id v0id 0 lpf
* sel 0 sink
IB0si  vcc    ib0si  100u
XVT0si v0si on 0 0 0 h0si l0si vdd 0 vtune
XCP0si off on on off v0si on on on on ib0si vcc vdd 0 cp
XLPF0si v0si 0 lpf
* sel 0 source
IB0so  vcc    ib0so  100u
XVT0so v0so on 0 0 0 h0so l0so vdd 0 vtune
XCP0so off on off on v0so on on on on ib0so vcc vdd 0 cp
XLPF0so v0so 0 lpf
IUP0so 0 v0so 194u

* sel 1 idle
IB1id  vcc    ib1id  100u
XVT1id v1id on vdd 0 0 h1id l1id vdd 0 vtune
XCP1id off on off on v1id on on on on ib1id vcc vdd 0 cp
XLPF1id v1id 0 lpf
* sel 1 sink
IB1si  vcc    ib1si  100u
XVT1si v1si on vdd 0 0 h1si l1si vdd 0 vtune
XCP1si off on on off v1si on on on on ib1si vcc vdd 0 cp
XLPF1si v1si 0 lpf
* sel 1 source
IB1so  vcc    ib1so  100u
XVT1so v1so on vdd 0 0 h1so l1so vdd 0 vtune
XCP1so off on off on v1so on on on on ib1so vcc vdd 0 cp
XLPF1so v1so 0 lpf
IUP1so 0 v1so 194u

* sel 2 idle
IB2id  vcc    ib2id  100u
XVT2id v2id on 0 vdd 0 h2id l2id vdd 0 vtune
XCP2id off on off on v2id on on on on ib2id vcc vdd 0 cp
XLPF2id v2id 0 lpf
* sel 2 sink
IB2si  vcc    ib2si  100u
XVT2si v2si on 0 vdd 0 h2si l2si vdd 0 vtune
XCP2si off on on off v2si on on on on ib2si vcc vdd 0 cp
XLPF2si v2si 0 lpf
* sel 2 source
IB2so  vcc    ib2so  100u
XVT2so v2so on 0 vdd 0 h2so l2so vdd 0 vtune
XCP2so off on off on v2so on on on on ib2so vcc vdd 0 cp
XLPF2so v2so 0 lpf
IUP2so 0 v2so 194u

* sel 3 idle
IB3id  vcc    ib3id  100u
XVT3id v3id on vdd vdd 0 h3id l3id vdd 0 vtune
XCP3id off on off on v3id on on on on ib3id vcc vdd 0 cp
XLPF3id v3id 0 lpf
* sel 3 sink
IB3si  vcc    ib3si  100u
XVT3si v3si on vdd vdd 0 h3si l3si vdd 0 vtune
XCP3si off on on off v3si on on on on ib3si vcc vdd 0 cp
XLPF3si v3si 0 lpf
* sel 3 source
IB3so  vcc    ib3so  100u
XVT3so v3so on vdd vdd 0 h3so l3so vdd 0 vtune
XCP3so off on off on v3so on on on on ib3so vcc vdd 0 cp
XLPF3so v3so 0 lpf
IUP3so 0 v3so 194u

* sel 4 idle
IB4id  vcc    ib4id  100u
XVT4id v4id on 0 0 vdd h4id l4id vdd 0 vtune
XCP4id off on off on v4id on on on on ib4id vcc vdd 0 cp
XLPF4id v4id 0 lpf
* sel 4 sink
IB4si  vcc    ib4si  100u
XVT4si v4si on 0 0 vdd h4si l4si vdd 0 vtune
XCP4si off on on off v4si on on on on ib4si vcc vdd 0 cp
XLPF4si v4si 0 lpf
* sel 4 source
IB4so  vcc    ib4so  100u
XVT4so v4so on 0 0 vdd h4so l4so vdd 0 vtune
XCP4so off on off on v4so on on on on ib4so vcc vdd 0 cp
XLPF4so v4so 0 lpf
IUP4so 0 v4so 194u

* ---- released copy, vctrl from a source ------------------------------------
VW     window 0      0.6
XVW    window off off off off whigh wlow vdd 0 vtune

.control
op
let force0_idle = v(v0id)
print force0_idle
let force0_sink = v(v0si)
print force0_sink
let force0_source = v(v0so)
print force0_source
let force1_idle = v(v1id)
print force1_idle
let force1_sink = v(v1si)
print force1_sink
let force1_source = v(v1so)
print force1_source
let force2_idle = v(v2id)
print force2_idle
let force2_sink = v(v2si)
print force2_sink
let force2_source = v(v2so)
print force2_source
let force3_idle = v(v3id)
print force3_idle
let force3_sink = v(v3si)
print force3_sink
let force3_source = v(v3so)
print force3_source
let force4_idle = v(v4id)
print force4_idle
let force4_sink = v(v4si)
print force4_sink
let force4_source = v(v4so)
print force4_source
let worst = abs(v(v0id) - 0.3)
let next = abs(v(v0si) - 0.3)
if next > worst
  let worst = next
end
let next = abs(v(v0so) - 0.3)
if next > worst
  let worst = next
end
let next = abs(v(v1id) - 0.45)
if next > worst
  let worst = next
end
let next = abs(v(v1si) - 0.45)
if next > worst
  let worst = next
end
let next = abs(v(v1so) - 0.45)
if next > worst
  let worst = next
end
let next = abs(v(v2id) - 0.6)
if next > worst
  let worst = next
end
let next = abs(v(v2si) - 0.6)
if next > worst
  let worst = next
end
let next = abs(v(v2so) - 0.6)
if next > worst
  let worst = next
end
let next = abs(v(v3id) - 0.75)
if next > worst
  let worst = next
end
let next = abs(v(v3si) - 0.75)
if next > worst
  let worst = next
end
let next = abs(v(v3so) - 0.75)
if next > worst
  let worst = next
end
let next = abs(v(v4id) - 0.9)
if next > worst
  let worst = next
end
let next = abs(v(v4si) - 0.9)
if next > worst
  let worst = next
end
let next = abs(v(v4so) - 0.9)
if next > worst
  let worst = next
end
let force_error_mv = 1000 * worst
print force_error_mv
let leak_na = 1e9 * abs(i(VW))
print leak_na
dc VW 0.2 1.0 0.5m
meas dc high_threshold when v(whigh)=0.6 rise=1
meas dc low_threshold when v(wlow)=0.6 fall=1
let leak_window_na = 1e9 * vecmax(abs(i(VW)))
print leak_window_na
.endc
.end
