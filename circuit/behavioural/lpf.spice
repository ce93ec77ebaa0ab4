* ----------------------------------------------------------------------------
* lpf.spice  behavioural second-order loop filter
* ----------------------------------------------------------------------------
.subckt lpf vctrl vss
R1      vctrl zero 22k
C1      zero  vss  24p
C2      vctrl vss  0.8p
.ends lpf
