Differential clock of known duty cycle
* ----------------------------------------------------------------------------
* duty.cir  differential clock of known duty cycle
* ----------------------------------------------------------------------------

* Sources
* Unequal edges (40 ps rise, 100 ps fall) with 260 ps flat top give a high time of
* 20 + 260 + 50 = 330 ps at mid-level, so 33.0 % of the 1 ns period.
vplus  splus  0  pulse(0 1.2 1n 40p 100p 260p 1n)
vminus sminus 0  pulse(1.2 0 1n 40p 100p 260p 1n)

* Loads
rplus  splus  outp 50
rminus sminus outn 50
rlp    outp   0    1k
rln    outn   0    1k

.tran 1p 10n 0 5p
.end
