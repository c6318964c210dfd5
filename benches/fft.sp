Harmonic distortion of both memory cells, 128 held samples of 13 cycles
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
* Each cell has its own supply, so that the mean current of each is printed. fft.py reads the
* held outputs at 940 ns of each period after 8 lead-in periods.

.include ../build/xschem/sicell.spice
.include ../build/xschem/sicell_basic.spice

* supplies, bias and loads
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ib1 ib1 0 20u
Ib2 ib2 0 20u
Vo1 o1 0 0.6
Vo2 o2 0 0.6

* cells
X1 in1 o1 ib1 phi1 vdd1 0 sicell
X2 in2 o2 ib2 phi1 vdd2 0 sicell_basic

* The PULSE sources put a breakpoint at every clock edge. phi1 starts high, so that the
* operating point at t = 0 has the memories connected.
Vphi phi1 0 PULSE({vdd} 0 450n 100p 100p 549.9n 1u)

* 13 cycles in 128 periods, one source for each cell
Iin1 0 in1 SIN(0 10u 101562.5)
Iin2 0 in2 SIN(0 10u 101562.5)

* The truncation tolerance is tightened from its default of 7 and the maximum step is 5 ns. At tt
* this put HD2 within 0.05 dB and HD3 within 0.4 dB of a run at reltol 1e-6 and 0.5 ns, where
* the default tolerance at 2 ns was 0.2 and 1.0 dB off, in two thirds of the time.
.options reltol=1e-4 trtol=1 method=gear

.control
option numdgt=15
tran 1n 136u 0 5n
wrdata fft.txt i(vo1) i(vo2)
meas tran supply avg i(vdd1) from=8u to=136u
meas tran basic_supply avg i(vdd2) from=8u to=136u
let idd = -supply * 1e6
let basic_idd = -basic_supply * 1e6
echo "idd_mean_ua = $&idd"
echo "basic_idd_mean_ua = $&basic_idd"
.endc
.end
