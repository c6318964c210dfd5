* Wiring of the memory gates, gmn2 at 1.89 times gmn1
.subckt sicell iin iout ibias phi1 vdd vss
X0 dmn1 gmn1 vss vss sg13_lv_nmos w=2.625u l=3u pre_layout=0
C0 gmn1 vss 8e-15
C1 g0 gmn1 2e-15
C2 gmn2 vss 16.9e-15
C3 g0 gmn2 2e-15
C4 gmp1 vdd 10e-15
C5 gmp2 vdd 20e-15
.ends sicell
