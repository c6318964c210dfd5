Memory gate steps at switch opening, with the basic cell's held error
* Both cells come from blocks/sicell/netlist.py, written into the run folder. The switches
* open at 450 ns. Each gate voltage is read 10 ns before the edge and 200 ns after it.

.lib cornerMOSlv.lib mos_tt
.include sicell.spice
.include sicell_basic.spice

Vdd vdd 0 1.2
Vphi phi1 0 PULSE(1.2 0 450n 100p 100p 1u 2u)
Ib1 ib1 0 20u
Ib2 ib2 0 20u
Iin1 0 in1 0
Iin2 0 in2 0
Vo1 o1 0 0.6
Vo2 o2 0 0.6
X1 in1 o1 ib1 phi1 vdd 0 sicell
X2 in2 o2 ib2 phi1 vdd 0 sicell_basic

* The steps are a few mV, so the tolerances sit far below them (design review R9)
.options reltol=1e-6 vntol=1n abstol=1f method=gear

.control
* transconductance of the basic cell's memory at zero input, switches closed
alter iin2 dc = -1u
op
let v_low = v(in2)
let i_low = i(vo2)
set v_low = "$&v_low"
set i_low = "$&i_low"
alter iin2 dc = 1u
op
let gm_n = ($i_low - i(vo2)) / (v(in2) - $v_low) * 1e6
echo "gm_n_us = $&gm_n"

* The compensated cell at zero input with its switches closed: M0's and MpR's gm, each copy's current
* over its reference's less one, and MpR's current over M0's less one, as analysis/cft.py takes them
let gm_m0 = @n.x1.xmn0.nsg13_lv_nmos[gm] * 1e6
let gm_mpr = @n.x1.xmpr.nsg13_lv_pmos[gm] * 1e6
let cell_closed = -i(vo1) * 1e6
echo "cell_gm_n_us = $&gm_m0"
echo "cell_gm_p_us = $&gm_mpr"
echo "cell_closed_ua = $&cell_closed"
let error_mn1 = abs(@n.x1.xmn1.nsg13_lv_nmos[ids]) / (1 * abs(@n.x1.xmn0.nsg13_lv_nmos[ids])) - 1
echo "mn1_current_error = $&error_mn1"
let error_mn2 = abs(@n.x1.xmn2.nsg13_lv_nmos[ids]) / (2 * abs(@n.x1.xmn0.nsg13_lv_nmos[ids])) - 1
echo "mn2_current_error = $&error_mn2"
let error_mp1 = abs(@n.x1.xmp1.nsg13_lv_pmos[ids]) / (1 * abs(@n.x1.xmpr.nsg13_lv_pmos[ids])) - 1
echo "mp1_current_error = $&error_mp1"
let error_mp2 = abs(@n.x1.xmp2.nsg13_lv_pmos[ids]) / (2 * abs(@n.x1.xmpr.nsg13_lv_pmos[ids])) - 1
echo "mp2_current_error = $&error_mp2"
let error_inverter_p = abs(@n.x1.xmpio.nsg13_lv_pmos[ids]) / (1 * abs(@n.x1.xmpi.nsg13_lv_pmos[ids])) - 1
echo "inverter_p_current_error = $&error_inverter_p"
let error_inverter_n = abs(@n.x1.xmnio.nsg13_lv_nmos[ids]) / (1 * abs(@n.x1.xmni.nsg13_lv_nmos[ids])) - 1
echo "inverter_n_current_error = $&error_inverter_n"
let error_reference = abs(@n.x1.xmpr.nsg13_lv_pmos[ids]) / (1 * abs(@n.x1.xmn0.nsg13_lv_nmos[ids])) - 1
echo "reference_current_error = $&error_reference"

* input -10uA
alter iin1 dc = -10u
alter iin2 dc = -10u
tran 0.1n 700n 0 1n
meas tran vn_track find v(x2.gmn1) at=440n
meas tran vn_hold find v(x2.gmn1) at=650n
meas tran vp_track find v(x1.gmp1) at=440n
meas tran vp_hold find v(x1.gmp1) at=650n
meas tran io_track find i(vo2) at=440n
meas tran io_hold find i(vo2) at=650n
let dv_n = (vn_hold - vn_track) * 1000
let dv_p = (vp_hold - vp_track) * 1000
let basic_error = (io_track - io_hold) * 1e6
echo "dv_n_mv_m10 = $&dv_n"
echo "dv_p_mv_m10 = $&dv_p"
echo "basic_error_ua_m10 = $&basic_error"

* input -5uA
alter iin1 dc = -5u
alter iin2 dc = -5u
tran 0.1n 700n 0 1n
meas tran vn_track find v(x2.gmn1) at=440n
meas tran vn_hold find v(x2.gmn1) at=650n
meas tran vp_track find v(x1.gmp1) at=440n
meas tran vp_hold find v(x1.gmp1) at=650n
meas tran io_track find i(vo2) at=440n
meas tran io_hold find i(vo2) at=650n
let dv_n = (vn_hold - vn_track) * 1000
let dv_p = (vp_hold - vp_track) * 1000
let basic_error = (io_track - io_hold) * 1e6
echo "dv_n_mv_m5 = $&dv_n"
echo "dv_p_mv_m5 = $&dv_p"
echo "basic_error_ua_m5 = $&basic_error"

* input 0A
alter iin1 dc = 0
alter iin2 dc = 0
tran 0.1n 700n 0 1n
meas tran vn_track find v(x2.gmn1) at=440n
meas tran vn_hold find v(x2.gmn1) at=650n
meas tran vp_track find v(x1.gmp1) at=440n
meas tran vp_hold find v(x1.gmp1) at=650n
meas tran io_track find i(vo2) at=440n
meas tran io_hold find i(vo2) at=650n
let dv_n = (vn_hold - vn_track) * 1000
let dv_p = (vp_hold - vp_track) * 1000
let basic_error = (io_track - io_hold) * 1e6
echo "dv_n_mv = $&dv_n"
echo "dv_p_mv = $&dv_p"
echo "basic_error_ua = $&basic_error"

* The compensated cell's memories and Mp2, whose steps differ a little from the basic cell's because two
* switches sit on M0's gate there, and the cell's held output less its tracked one, sink positive
meas tran vn1_track find v(x1.gmn1) at=440n
meas tran vn1_hold find v(x1.gmn1) at=650n
meas tran vn2_track find v(x1.gmn2) at=440n
meas tran vn2_hold find v(x1.gmn2) at=650n
meas tran vp2_track find v(x1.gmp2) at=440n
meas tran vp2_hold find v(x1.gmp2) at=650n
meas tran io1_track find i(vo1) at=440n
meas tran io1_hold find i(vo1) at=650n
let dv_n1 = (vn1_hold - vn1_track) * 1000
let dv_n2 = (vn2_hold - vn2_track) * 1000
let dv_p2 = (vp2_hold - vp2_track) * 1000
let cell_feedthrough = (io1_track - io1_hold) * 1e6
echo "cell_dv_n1_mv = $&dv_n1"
echo "cell_dv_n2_mv = $&dv_n2"
echo "cell_dv_p2_mv = $&dv_p2"
echo "cell_feedthrough_ua = $&cell_feedthrough"

* input 5uA
alter iin1 dc = 5u
alter iin2 dc = 5u
tran 0.1n 700n 0 1n
meas tran vn_track find v(x2.gmn1) at=440n
meas tran vn_hold find v(x2.gmn1) at=650n
meas tran vp_track find v(x1.gmp1) at=440n
meas tran vp_hold find v(x1.gmp1) at=650n
meas tran io_track find i(vo2) at=440n
meas tran io_hold find i(vo2) at=650n
let dv_n = (vn_hold - vn_track) * 1000
let dv_p = (vp_hold - vp_track) * 1000
let basic_error = (io_track - io_hold) * 1e6
echo "dv_n_mv_p5 = $&dv_n"
echo "dv_p_mv_p5 = $&dv_p"
echo "basic_error_ua_p5 = $&basic_error"

* input 10uA
alter iin1 dc = 10u
alter iin2 dc = 10u
tran 0.1n 700n 0 1n
meas tran vn_track find v(x2.gmn1) at=440n
meas tran vn_hold find v(x2.gmn1) at=650n
meas tran vp_track find v(x1.gmp1) at=440n
meas tran vp_hold find v(x1.gmp1) at=650n
meas tran io_track find i(vo2) at=440n
meas tran io_hold find i(vo2) at=650n
let dv_n = (vn_hold - vn_track) * 1000
let dv_p = (vp_hold - vp_track) * 1000
let basic_error = (io_track - io_hold) * 1e6
echo "dv_n_mv_p10 = $&dv_n"
echo "dv_p_mv_p10 = $&dv_p"
echo "basic_error_ua_p10 = $&basic_error"
.endc
.end
