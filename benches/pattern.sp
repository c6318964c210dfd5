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

* bias
Ib1 ib1 0 20u
Ib2 ib2 0 20u

* 2 lead-in periods at zero, then 16 levels, each changed where phi1 rises. With none or one,
* the static HD2 at tt read 0.5 dB above its figure after 8, so 2 are kept.
Iin1 0 written PWL(0 0
+ 2u 0u 2.0001u -10u
+ 3u -10u 3.0001u 10u
+ 4u 10u 4.0001u -10u
+ 5u -10u 5.0001u -9u
+ 6u -9u 6.0001u -7u
+ 7u -7u 7.0001u -5u
+ 8u -5u 8.0001u -3u
+ 9u -3u 9.0001u -1u
+ 10u -1u 10.0001u 0u
+ 11u 0u 11.0001u 1u
+ 12u 1u 12.0001u 3u
+ 13u 3u 13.0001u 5u
+ 14u 5u 14.0001u 7u
+ 15u 7u 15.0001u 9u
+ 16u 9u 16.0001u 10u
+ 17u 10u 17.0001u -10u)
Vin1 written in1 0

* The basic cell's own source copies the ammeter's current exactly, so the levels are
* written once, and pattern.py takes them from the record.
Fin2 0 in2 Vin1 1

* cells and loads
Vo1 o1 0 0.6
Vo2 o2 0 0.6
X1 in1 o1 ib1 phi1 vdd 0 sicell
X2 in2 o2 ib2 phi1 vdd 0 sicell_basic

* At reltol 1e-4 alone the compensated cell's static HD2 moved by 0.8 dB between maximum
* steps of 2 and 0.5 ns, so the truncation tolerance is tightened from its default of 7. On the
* extracted cell a 3 ns step agrees with a run at reltol 1e-6 and 0.5 ns within 0.1 dB, and
* takes 40 % less time than 2 ns (doc/design.rst).
.options reltol=1e-4 trtol=1 method=gear

.control
option numdgt=15
tran 1n 18u 0 3n
wrdata pattern.txt i(vin1) i(vo1) i(vo2)
.endc
.end
