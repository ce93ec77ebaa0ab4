Clocks with known FM and AM sidebands
* ----------------------------------------------------------------------------
* spur.cir  clocks with known FM and AM sidebands
* ----------------------------------------------------------------------------

* Sources
* 1 GHz carrier, 50 MHz modulation. Phase index 0.02 gives J1/J0 = -40.00 dBc each side and
* AM depth 0.1 gives 0.05 = -26.02 dBc each side. Behavioural sources are used because the
* argument order of sffm and am in ngspice differs from other simulators.
bfm sfm 0 v = 0.6 * sin(2 * pi * 1e9 * time + 0.02 * sin(2 * pi * 50e6 * time))
bam sam 0 v = 0.6 * (1 + 0.1 * sin(2 * pi * 50e6 * time)) * sin(2 * pi * 1e9 * time)

* Loads
rfm  sfm fm 50
ram  sam am 50
rlfm fm  0  1k
rlam am  0  1k

.tran 1p 440n 0 10p
.end
