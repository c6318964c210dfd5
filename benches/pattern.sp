Write-and-read pattern of both memory cells
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
* The clock edges begin at 0 and 450 ns of each 1000 ns period, and pattern.py reads at 940 ns.

.include ../build/xschem/sicell.spice
.include ../build/xschem/sicell_basic.spice

* supply and clocks
Vdd vdd 0 {vdd}
* The PULSE sources put a breakpoint at every clock edge. phi1 starts high, so that the
* operating point at t = 0 has the memories connected.
Vphi phi1 0 PULSE({vdd} 0 450n 100p 100p 549.9n 1u)
Vphib phi1b 0 PULSE(0 {vdd} 450n 100p 100p 549.9n 1u)

* bias
Ib1 ib1 0 20u
Ib2 ib2 0 20u

* 8 lead-in periods at zero, then 16 levels, each changed where phi1 rises
Iin1 0 written PWL(0 0
+ 8u 0u 8.0001u -10u
+ 9u -10u 9.0001u 10u
+ 10u 10u 10.0001u -10u
+ 11u -10u 11.0001u -9u
+ 12u -9u 12.0001u -7u
+ 13u -7u 13.0001u -5u
+ 14u -5u 14.0001u -3u
+ 15u -3u 15.0001u -1u
+ 16u -1u 16.0001u 0u
+ 17u 0u 17.0001u 1u
+ 18u 1u 18.0001u 3u
+ 19u 3u 19.0001u 5u
+ 20u 5u 20.0001u 7u
+ 21u 7u 21.0001u 9u
+ 22u 9u 22.0001u 10u
+ 23u 10u 23.0001u -10u)
Vin1 written in1 0

* The basic cell's own source copies the ammeter's current exactly, so the levels are
* written once, and pattern.py takes them from the record.
Fin2 0 in2 Vin1 1

* cells and loads
Vo1 o1 0 0.6
Vo2 o2 0 0.6
X1 in1 o1 ib1 phi1 phi1b vdd 0 sicell
X2 in2 o2 ib2 phi1 phi1b vdd 0 sicell_basic

* At reltol 1e-4 alone the compensated cell's static HD2 moved by 0.8 dB between maximum
* steps of 2 and 0.5 ns, so the truncation tolerance is tightened from its default of 7.
* Both steps then agree with a run at reltol 1e-6 within 0.05 dB, at almost no cost in time.
.options reltol=1e-4 trtol=1 method=gear

.control
option numdgt=15
tran 1n 24u 0 2n
wrdata pattern.txt i(vin1) i(vo1) i(vo2)
.endc
.end
