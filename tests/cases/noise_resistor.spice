* A cell with a resistor, whose noise the bench has no source for
.subckt sicell iin iout ibias phi1 vdd vss
XM1 iout ibias vss vss sg13_lv_nmos w=1u l=1u ng=1
R1 iin iout 10k
.ends sicell
