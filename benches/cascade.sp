Cascade of two compensated memory cells, as in a delay line
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
* Cell A samples the input in phi1 and cell B samples A's held output in phi2. B holds through
* the next phi1, and cascade.py reads it at 440 ns of each period after 1 lead-in period. B holds
* its first sample of A there, so no shorter lead-in can be read.

.include ../build/xschem/sicell.spice

* supply and bias
Vdd vdd 0 {vdd}
Ib1 ib1 0 20u
Ib2 ib2 0 20u

* The PULSE sources put a breakpoint at every clock edge. Both phases start high, so that the
* operating point at t = 0 has every memory connected. A floating memory gate of B left the
* operating point to ngspice's transient fallback. phi2 then falls at 950 ns and runs from
* 1500 ns on as every later period's 500 to 950 ns.
Vphi1 phi1 0 PULSE({vdd} 0 450n 100p 100p 549.9n 1u)
Vphi2 phi2 0 PULSE({vdd} 0 950n 100p 100p 549.9n 1u)

* 7 cycles in 64 periods, which puts harmonics 1 to 10 in bins of their own
Iin 0 in SIN(0 10u 109375)

* cells and load
Vo out 0 0.6
XA in middle ib1 phi1 vdd 0 sicell
XB middle out ib2 phi2 vdd 0 sicell

* The truncation tolerance is tightened as in the fft bench. With a 5 ns step the extracted
* cascade then lies within 0.25 dB of a run at reltol 1e-6, where the default at 2 ns was
* 0.5 dB off, in less time (doc/design.rst).
.options reltol=1e-4 trtol=1 method=gear

.control
option numdgt=15
tran 1n 65u 0 5n
wrdata cascade.txt i(vo)
.endc
.end
