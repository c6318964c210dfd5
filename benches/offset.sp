Offset of the compensated memory cell at zero input
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
* offset.py takes the mean of 4 held outputs, read at 940 ns of each period from the first. The
* held output repeats to 0.01 nA from the first period on, so the bench has no lead-in.

.include ../build/xschem/sicell.spice

* supply, bias and load
Vdd vdd 0 {vdd}
Ib ib 0 20u
Vo o 0 0.6

* The PULSE sources put a breakpoint at every clock edge. phi1 starts high, so that the
* operating point at t = 0 has the memories connected.
Vphi phi1 0 PULSE({vdd} 0 450n 100p 100p 549.9n 1u)

* cell at zero input
Iin 0 in 0
X1 in o ib phi1 vdd 0 sicell

.options reltol=1e-4 method=gear

.control
option numdgt=15
tran 1n 4u 0 2n
wrdata offset.txt i(vo)
.endc
.end
