On-resistance of each amux4 channel at 0.3, 0.6 and 0.9 V

Vdd vdd 0 {vdd}

* One mux for each channel and input, with that channel selected and its output held
* 10 mV below its input. The other inputs sit at 0 V.

* channels at 0.3 V
Vin0_0p3 in0_0p3 0 0.3
Vout0_0p3 out0_0p3 0 0.29
Xmux0_0p3 in0_0p3 0 0 0 out0_0p3 vdd 0 0 0 vdd 0 amux4
Vin1_0p3 in1_0p3 0 0.3
Vout1_0p3 out1_0p3 0 0.29
Xmux1_0p3 0 in1_0p3 0 0 out1_0p3 0 vdd 0 0 vdd 0 amux4
Vin2_0p3 in2_0p3 0 0.3
Vout2_0p3 out2_0p3 0 0.29
Xmux2_0p3 0 0 in2_0p3 0 out2_0p3 0 0 vdd 0 vdd 0 amux4
Vin3_0p3 in3_0p3 0 0.3
Vout3_0p3 out3_0p3 0 0.29
Xmux3_0p3 0 0 0 in3_0p3 out3_0p3 0 0 0 vdd vdd 0 amux4

* channels at 0.6 V
Vin0_0p6 in0_0p6 0 0.6
Vout0_0p6 out0_0p6 0 0.59
Xmux0_0p6 in0_0p6 0 0 0 out0_0p6 vdd 0 0 0 vdd 0 amux4
Vin1_0p6 in1_0p6 0 0.6
Vout1_0p6 out1_0p6 0 0.59
Xmux1_0p6 0 in1_0p6 0 0 out1_0p6 0 vdd 0 0 vdd 0 amux4
Vin2_0p6 in2_0p6 0 0.6
Vout2_0p6 out2_0p6 0 0.59
Xmux2_0p6 0 0 in2_0p6 0 out2_0p6 0 0 vdd 0 vdd 0 amux4
Vin3_0p6 in3_0p6 0 0.6
Vout3_0p6 out3_0p6 0 0.59
Xmux3_0p6 0 0 0 in3_0p6 out3_0p6 0 0 0 vdd vdd 0 amux4

* channels at 0.9 V
Vin0_0p9 in0_0p9 0 0.9
Vout0_0p9 out0_0p9 0 0.89
Xmux0_0p9 in0_0p9 0 0 0 out0_0p9 vdd 0 0 0 vdd 0 amux4
Vin1_0p9 in1_0p9 0 0.9
Vout1_0p9 out1_0p9 0 0.89
Xmux1_0p9 0 in1_0p9 0 0 out1_0p9 0 vdd 0 0 vdd 0 amux4
Vin2_0p9 in2_0p9 0 0.9
Vout2_0p9 out2_0p9 0 0.89
Xmux2_0p9 0 0 in2_0p9 0 out2_0p9 0 0 vdd 0 vdd 0 amux4
Vin3_0p9 in3_0p9 0 0.9
Vout3_0p9 out3_0p9 0 0.89
Xmux3_0p9 0 0 0 in3_0p9 out3_0p9 0 0 0 vdd vdd 0 amux4

.control
op

* The selected input's source is read, because the output's also carries the
* unselected channels' leakage.
let ron_0p3 = vector(4)
let ron_0p3[0] = -0.01 / i(Vin0_0p3)
let ron_0p3[1] = -0.01 / i(Vin1_0p3)
let ron_0p3[2] = -0.01 / i(Vin2_0p3)
let ron_0p3[3] = -0.01 / i(Vin3_0p3)
let ron_in0_0p3 = ron_0p3[0]
echo "ron_in0_0p3_ohm = $&ron_in0_0p3"
let ron_in1_0p3 = ron_0p3[1]
echo "ron_in1_0p3_ohm = $&ron_in1_0p3"
let ron_in2_0p3 = ron_0p3[2]
echo "ron_in2_0p3_ohm = $&ron_in2_0p3"
let ron_in3_0p3 = ron_0p3[3]
echo "ron_in3_0p3_ohm = $&ron_in3_0p3"
let ron_0p3_max = vecmax(ron_0p3)
echo "ron_0p3_ohm = $&ron_0p3_max"

let ron_0p6 = vector(4)
let ron_0p6[0] = -0.01 / i(Vin0_0p6)
let ron_0p6[1] = -0.01 / i(Vin1_0p6)
let ron_0p6[2] = -0.01 / i(Vin2_0p6)
let ron_0p6[3] = -0.01 / i(Vin3_0p6)
let ron_in0_0p6 = ron_0p6[0]
echo "ron_in0_0p6_ohm = $&ron_in0_0p6"
let ron_in1_0p6 = ron_0p6[1]
echo "ron_in1_0p6_ohm = $&ron_in1_0p6"
let ron_in2_0p6 = ron_0p6[2]
echo "ron_in2_0p6_ohm = $&ron_in2_0p6"
let ron_in3_0p6 = ron_0p6[3]
echo "ron_in3_0p6_ohm = $&ron_in3_0p6"
let ron_0p6_max = vecmax(ron_0p6)
echo "ron_0p6_ohm = $&ron_0p6_max"

let ron_0p9 = vector(4)
let ron_0p9[0] = -0.01 / i(Vin0_0p9)
let ron_0p9[1] = -0.01 / i(Vin1_0p9)
let ron_0p9[2] = -0.01 / i(Vin2_0p9)
let ron_0p9[3] = -0.01 / i(Vin3_0p9)
let ron_in0_0p9 = ron_0p9[0]
echo "ron_in0_0p9_ohm = $&ron_in0_0p9"
let ron_in1_0p9 = ron_0p9[1]
echo "ron_in1_0p9_ohm = $&ron_in1_0p9"
let ron_in2_0p9 = ron_0p9[2]
echo "ron_in2_0p9_ohm = $&ron_in2_0p9"
let ron_in3_0p9 = ron_0p9[3]
echo "ron_in3_0p9_ohm = $&ron_in3_0p9"
let ron_0p9_max = vecmax(ron_0p9)
echo "ron_0p9_ohm = $&ron_0p9_max"

* largest of the twelve
let ron_all = vector(3)
let ron_all[0] = ron_0p3_max
let ron_all[1] = ron_0p6_max
let ron_all[2] = ron_0p9_max
let ron_max = vecmax(ron_all)
echo "ron_max_ohm = $&ron_max"
.endc
.end
