Start of both memory cells from a power-up ramp
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
* Both cells come from blocks/sicell/netlist.py, written into the run folder. Every node starts at
* zero, and the supply, the bias current, the load and phi1 ramp up together over 1 us.

.include ../build/xschem/sicell.spice
.include ../build/xschem/sicell_basic.spice

* supply, bias and clock ramps
Vdd1 vdd1 0 PWL(0 0 1u {vdd})
Vdd2 vdd2 0 PWL(0 0 1u {vdd})
Ib1 ib1 0 PWL(0 0 1u 20u)
Ib2 ib2 0 PWL(0 0 1u 20u)
Vphi phi1 0 PWL(0 0 1u {vdd})

* The capacitance and the diode on each bias pin stand for the wire to the reference and for
* its compliance. Without them the ideal source pulls a dead pin far below ground, and ngspice
* stops on a time step too small when the bias starts.
Cb1 ib1 0 1p
Cb2 ib2 0 1p
Db1 0 ib1 clamp
Db2 0 ib2 clamp
.model clamp d(is=1e-14)

* cells and loads
Iin1 0 in1 0
Iin2 0 in2 0
Vo1 o1 0 PWL(0 0 1u 0.6)
Vo2 o2 0 PWL(0 0 1u 0.6)
X1 in1 o1 ib1 phi1 vdd1 0 sicell
X2 in2 o2 ib2 phi1 vdd2 0 sicell_basic

.options method=gear

.control
tran 10n 20u 0 50n uic
meas tran supply avg i(vdd1) from=18u to=20u
meas tran basic_supply avg i(vdd2) from=18u to=20u
let idd = -supply * 1e6
let basic_idd = -basic_supply * 1e6
echo "idd_ua = $&idd"
echo "basic_idd_ua = $&basic_idd"
.endc
.end
