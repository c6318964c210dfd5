On-resistance of the nmos and pmos sampling switches at 0.6 V

Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vclkb clkb 0 0

* nmos switch, closed with clk high
Vinn inn 0 0.6
Voutn outn 0 0.59
Xn inn outn clk clkb 0 switch_nmos_w1u00_l0u13_dummy

* pmos switch, closed with clkb low
Vinp inp 0 0.6
Voutp outp 0 0.59
Xp inp outp clk clkb vdd switch_pmos_w1u00_l0u13_dummy

.control
op
let ron_n = 0.01 / i(Voutn)
let ron_p = 0.01 / i(Voutp)
echo "nmos_ron_ohm = $&ron_n"
echo "pmos_ron_ohm = $&ron_p"
.endc
.end
