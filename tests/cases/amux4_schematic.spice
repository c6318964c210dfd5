* amux4 as the bench tests use it, written out from the device list in blocks/amux4/mux.py
.subckt amux4 in0 in1 in2 in3 out sel0 sel1 sel2 sel3 vdd vss
* transmission gate 0
XMN0 in0 sel0 out vss sg13_lv_nmos w=4u l=0.13u ng=1
XMP0 in0 sel0b out vdd sg13_lv_pmos w=4u l=0.13u ng=1
* transmission gate 1
XMN1 in1 sel1 out vss sg13_lv_nmos w=4u l=0.13u ng=1
XMP1 in1 sel1b out vdd sg13_lv_pmos w=4u l=0.13u ng=1
* transmission gate 2
XMN2 in2 sel2 out vss sg13_lv_nmos w=4u l=0.13u ng=1
XMP2 in2 sel2b out vdd sg13_lv_pmos w=4u l=0.13u ng=1
* transmission gate 3
XMN3 in3 sel3 out vss sg13_lv_nmos w=4u l=0.13u ng=1
XMP3 in3 sel3b out vdd sg13_lv_pmos w=4u l=0.13u ng=1
* select inverter 0
XMIN0 sel0b sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMIP0 sel0b sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* select inverter 1
XMIN1 sel1b sel1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMIP1 sel1b sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* select inverter 2
XMIN2 sel2b sel2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMIP2 sel2b sel2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* select inverter 3
XMIN3 sel3b sel3 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMIP3 sel3b sel3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
.ends amux4
