* Wiring of the memory gates, gmp2 at 2.11 times gmp1
.subckt sicell iin iout ibias phi1 vdd vss
X0 dmn1 gmn1 vss vss sg13_lv_nmos w=2.625u l=3u pre_layout=0
C0 gmn1 vss 8e-15
C1 g0 gmn1 2e-15
C2 gmn2 vss 18e-15
C3 g0 gmn2 2e-15
C4 gmp1 vdd 10e-15
C5 gmp2 vdd 21.1e-15
.ends sicell
