Settling of both memory cells after a full-scale input step
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
* The clock edges begin at 0 and 450 ns of each 1000 ns period, and the input steps at 3 us,
* where phi1 rises, after three periods at -10 uA.

.include ../build/xschem/sicell.spice
.include ../build/xschem/sicell_basic.spice

* supply and clocks
Vdd vdd 0 {vdd}
* The PULSE sources put a breakpoint at every clock edge. phi1 starts high, so that the
* operating point at t = 0 has the memories connected.
Vphi phi1 0 PULSE({vdd} 0 450n 100p 100p 549.9n 1u)

* bias
Ib1 ib1 0 20u
Ib2 ib2 0 20u

* one input source for each cell
Iin1 0 in1 PWL(0 -10u 3u -10u 3.0001u 10u)
Iin2 0 in2 PWL(0 -10u 3u -10u 3.0001u 10u)

* cells and loads
Vo1 o1 0 0.6
Vo2 o2 0 0.6
X1 in1 o1 ib1 phi1 vdd 0 sicell
X2 in2 o2 ib2 phi1 vdd 0 sicell_basic

.options reltol=1e-4 method=gear

.control
option numdgt=15
tran 0.1n 4u 0 0.5n
wrdata step.txt i(vo1) i(vo2)
.endc
.end
