Gate-source voltage of diode-connected 2/0.5 um devices at 20 uA

Vdd vdd 0 {vdd}

* nmos, drain and gate fed from a 20 uA source
In vdd dn 20u
Xn dn dn 0 0 nmos_w1u00_l0u50_f2_d1

* pmos, drain and gate drained by a 20 uA sink
Ip dp 0 20u
Xp dp dp vdd vdd pmos_w1u00_l0u50_f2_d1

.control
op
let vgs_n = v(dn) * 1000
let vsg_p = (v(vdd) - v(dp)) * 1000
echo "nmos_vgs_mv = $&vgs_n"
echo "pmos_vsg_mv = $&vsg_p"
.endc
.end
