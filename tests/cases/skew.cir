Clock pairs of known skew
* ----------------------------------------------------------------------------
* skew.cir  clock pairs of known skew
* ----------------------------------------------------------------------------

* Sources
* 1 GHz, 30 ps edges behind 50 ohm into 200 fF, so every edge has the same shape.
vref  sref  0  pulse(0 1.2 1.00n 30p 30p 470p 1n)
vlag  slag  0  pulse(0 1.2 1.15n 30p 30p 270p 1n)
vlead slead 0  pulse(0 1.2 0.85n 30p 30p 270p 1n)
vfast sfast 0  pulse(0 1.2 1.15n 30p 30p 220p 0.5n)
vslow sslow 0  pulse(0 1.2 1.15n 30p 30p 970p 2n)

* Loads
rref  sref  ref  50
rlag  slag  lag  50
rlead slead lead 50
rfast sfast fast 50
rslow sslow slow 50
cref  ref   0    200f
clag  lag   0    200f
clead lead  0    200f
cfast fast  0    200f
cslow slow  0    200f

.tran 1p 12n 0 2p
.end
