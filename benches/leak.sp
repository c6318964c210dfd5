Leakage into the amux4 output from the three unselected channels

Vdd vdd 0 {vdd}

* Channel 0 is selected, and in0 is held at the output's voltage, so that the selected
* channel carries nothing and each output source takes only the leakage.

* unselected inputs at 0 V, where the nmos leak
Vin_vss in_vss 0 {vdd/2}
Vout_vss out_vss 0 {vdd/2}
Xmux_vss in_vss 0 0 0 out_vss vdd 0 0 0 vdd 0 amux4

* unselected inputs at vdd, where the pmos leak
Vin_vdd in_vdd 0 {vdd/2}
Vout_vdd out_vdd 0 {vdd/2}
Xmux_vdd in_vdd vdd vdd vdd out_vdd vdd 0 0 0 vdd 0 amux4

.control
op

* Current that the mux drives into the output source is positive, so it is negative
* with the inputs at 0 V.
let leak_vss = i(Vout_vss) * 1e12
let leak_vdd = i(Vout_vdd) * 1e12
echo "leak_vss_pa = $&leak_vss"
echo "leak_vdd_pa = $&leak_vdd"

* larger magnitude
let leak_both = vector(2)
let leak_both[0] = abs(leak_vss)
let leak_both[1] = abs(leak_vdd)
let off_leak = vecmax(leak_both)
echo "off_leak_pa = $&off_leak"
.endc
.end
