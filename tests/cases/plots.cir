Divider with operating point, transient and AC plots
* ----------------------------------------------------------------------------
* plots.cir  divider with op, transient and AC plots
* ----------------------------------------------------------------------------

vdd vdd 0 dc 1.2 ac 1 pulse(1.2 0.6 1n 100p 100p 1n 4n)
xdut vdd out half

.subckt half top mid
r1 top n1  1k
r2 n1  mid 1k
r3 mid 0   2k
c1 mid 0   10f
.ends

.op
.tran 10p 5n
.ac dec 5 1meg 1g
.end
