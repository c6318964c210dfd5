v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench of both memory cells with the fft stimulus: each cell has its own identical input, a 20 uA bias sink and a 0.6 V load.} 0 -520 0 0 0.4 0.4 {}
C {vsource.sym} 0 -400 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 200 -400 0 0 {name=Vphi value="PULSE(\{vdd\} 0 450n 100p 100p 549.9n 1u)"}
C {lab_pin.sym} 200 -430 0 1 {name=l3 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 200 -370 0 1 {name=l4 sig_type=std_logic lab=0}
C {isource.sym} 0 0 0 0 {name=Iin1 value="SIN(0 10u \{frequency\})"}
C {lab_pin.sym} 0 -30 0 1 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 30 0 1 {name=l8 sig_type=std_logic lab=in1}
C {isource.sym} 200 0 0 0 {name=Ib1 value="20u"}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 700 0 0 0 {name=Vo1 value="0.6"}
C {lab_pin.sym} 700 -30 0 1 {name=l11 sig_type=std_logic lab=o1}
C {lab_pin.sym} 700 30 0 1 {name=l12 sig_type=std_logic lab=0}
C {sicell/sicell.sym} 450 0 0 0 {name=X1}
C {lab_pin.sym} 350 -60 0 0 {name=l13 sig_type=std_logic lab=in1}
C {lab_pin.sym} 550 0 0 1 {name=l14 sig_type=std_logic lab=o1}
C {lab_pin.sym} 350 -20 0 0 {name=l15 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 350 20 0 0 {name=l16 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 450 -110 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 110 0 1 {name=l19 sig_type=std_logic lab=0}
C {isource.sym} 0 300 0 0 {name=Iin2 value="SIN(0 10u \{frequency\})"}
C {lab_pin.sym} 0 270 0 1 {name=l20 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 330 0 1 {name=l21 sig_type=std_logic lab=in2}
C {isource.sym} 200 300 0 0 {name=Ib2 value="20u"}
C {lab_pin.sym} 200 270 0 1 {name=l22 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 200 330 0 1 {name=l23 sig_type=std_logic lab=0}
C {vsource.sym} 700 300 0 0 {name=Vo2 value="0.6"}
C {lab_pin.sym} 700 270 0 1 {name=l24 sig_type=std_logic lab=o2}
C {lab_pin.sym} 700 330 0 1 {name=l25 sig_type=std_logic lab=0}
C {sicell_basic/sicell_basic.sym} 450 300 0 0 {name=X2}
C {lab_pin.sym} 350 240 0 0 {name=l26 sig_type=std_logic lab=in2}
C {lab_pin.sym} 550 300 0 1 {name=l27 sig_type=std_logic lab=o2}
C {lab_pin.sym} 350 280 0 0 {name=l28 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 350 320 0 0 {name=l29 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 450 190 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 410 0 1 {name=l32 sig_type=std_logic lab=0}
C {code.sym} 900 -400 0 0 {name=stimulus only_toplevel=true value=".lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param frequency=\{13 / 128u\}
.options reltol=1e-4 method=gear
.control
option numdgt=15
* the PULSE sources put breakpoints at every clock edge
tran 1n 24u 0 2n
wrdata tb_sicell.txt i(vo1) i(vo2)
.endc"}
