* clock buffer into the hit counter's clock pins
* The block netlist has twelve DET clock pins, eight of ducat_dettog_1 and four
* of ducat_det2r_1, each 3.17 fF, the CLK capacitance of both cells in the
* library's typical Liberty, and the read strobe's, 3.31 fF, the CLK capacitance
* of sg13g2_dfrbp_1 from make kit at the typical corner, which stands in for
* ducat_set2_1; 20 fF is the wire. tests/test_block.py holds these figures to
* the Liberty files and the block netlist.
.param det_pins=12 det_cap=3.17f strobe_cap=3.31f wire_cap=20f
xdut A X VDD VSS ducat_clkbuf_4
vdd VDD 0 {vdd}
vss VSS 0 0
cload X 0 {det_pins * det_cap + strobe_cap + wire_cap}

* 500 MHz clock with 100 ps edges, 50 % duty
va A 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)

* the same load from a slow input edge, 0.33 ns from 20 % to 80 %
xslow C Y2 VDD VSS ducat_clkbuf_4
cslow Y2 0 {det_pins * det_cap + strobe_cap + wire_cap}
vc C 0 pulse(0 {vdd} 0.5n 549p 549p 3.5n 10n)

* the same load beside sg13g2_buf_4, both from a 96.6 ps input edge (20 % to 80 %)
xmine D Y3 VDD VSS ducat_clkbuf_4
cmine Y3 0 {det_pins * det_cap + strobe_cap + wire_cap}
xkit Y4 D VDD VSS sg13g2_buf_4
ckit Y4 0 {det_pins * det_cap + strobe_cap + wire_cap}
vd D 0 pulse(0 {vdd} 0.5n 161p 161p 3.5n 10n)

* internal energy into 1 fF at 18.6 ps input slew, on a supply of its own
xenergy B Y VDDE VSS ducat_clkbuf_4
vdde VDDE 0 {vdd}
cenergy Y 0 1f
vb B 0 pulse(0 {vdd} 1n 31p 31p 2.969n 6n)

.control
tran 1p 10.5n
let half = v(VDD)[0] / 2
let low = v(VDD)[0] * 0.2
let high = v(VDD)[0] * 0.8
meas tran tplh trig v(A) val=$&half rise=3 targ v(X) val=$&half rise=3
meas tran tphl trig v(A) val=$&half fall=3 targ v(X) val=$&half fall=3
meas tran trise trig v(X) val=$&low rise=3 targ v(X) val=$&high rise=3
meas tran tfall trig v(X) val=$&high fall=3 targ v(X) val=$&low fall=3
meas tran thigh trig v(X) val=$&half rise=3 targ v(X) val=$&half fall=3
meas tran tperiod trig v(X) val=$&half rise=3 targ v(X) val=$&half rise=4
let delay_mismatch = 200 * abs(tplh - tphl) / (tplh + tphl)
let slew_mismatch = 200 * abs(trise - tfall) / (trise + tfall)
let duty_error = abs(100 * thigh / tperiod - 50)
meas tran tplhs trig v(C) val=$&half rise=1 targ v(Y2) val=$&half rise=1
meas tran tphls trig v(C) val=$&half fall=1 targ v(Y2) val=$&half fall=1
let slow_mismatch = 200 * abs(tplhs - tphls) / (tplhs + tphls)
meas tran mine_rise trig v(D) val=$&half rise=1 targ v(Y3) val=$&half rise=1
meas tran mine_fall trig v(D) val=$&half fall=1 targ v(Y3) val=$&half fall=1
meas tran kit_rise trig v(D) val=$&half rise=1 targ v(Y4) val=$&half rise=1
meas tran kit_fall trig v(D) val=$&half fall=1 targ v(Y4) val=$&half fall=1
let mine_slower = (mine_rise + mine_fall + abs(mine_rise - mine_fall)) / 2
let kit_slower = (kit_rise + kit_fall + abs(kit_rise - kit_fall)) / 2
let to_kit = mine_slower / kit_slower
meas tran qup integ i(vdde) from=0.95n to=3n
meas tran iup find i(vdde) at=3n
meas tran qdown integ i(vdde) from=3.95n to=6n
meas tran idown find i(vdde) at=6n
let energy_rise = 1e15 * (-v(VDD)[0] * (qup - iup * 2.05n) - 1f * v(VDD)[0] * v(VDD)[0])
let energy_fall = 1e15 * (-v(VDD)[0] * (qdown - idown * 2.05n))
echo delay_mismatch_pct = $&delay_mismatch
echo slew_mismatch_pct = $&slew_mismatch
echo duty_error_pct = $&duty_error
echo delay_mismatch_slow_input_pct = $&slow_mismatch
echo delay_to_kit_ratio = $&to_kit
echo energy_rise_fj = $&energy_rise
echo energy_fall_fj = $&energy_fall
.endc
.end
