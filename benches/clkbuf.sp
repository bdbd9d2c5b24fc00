* clock buffer into the hit counter's clock pins
* clk_root drives the clock pins of the block netlist as cell instances, eight ducat_dettog_1, four ducat_det2r_1
* and sg13g2_dfrbp_1, which stands in for the read strobe ducat_set2_1, with T and D low and RESET_B high, and
* 20 fF of wire. A runs at 500 MHz with a 50 % duty, a cycle of 60 ps edges that settles the load cells and then a
* cycle with each input edge in turn: 60 ps, the edge of the duty and slew figures, then 18.6 ps, 96.6 ps and 0.33 ns
* (20 % to 80 %), the kit's first, second and fourth table slews. delay_mismatch_pct is the worst of the four.
* The comparison with sg13g2_buf_4 drives the lumped load of those pins instead: the twelve DET clock pins at
* 3.17 fF, the CLK capacitance of both cells in the library's typical Liberty, the read strobe's 3.31 fF, the CLK
* capacitance of sg13g2_dfrbp_1 from make kit at the typical corner, and the wire. tests/test_block.py holds these
* figures and instances to the Liberty files and the block netlist.
.param det_pins=12 det_cap=3.17f strobe_cap=3.31f wire_cap=20f
xdut A clk_root VDD VSS ducat_clkbuf_4
cwire clk_root 0 {wire_cap}
vdd VDD 0 {vdd}
vss VSS 0 0
vlow LOW 0 0

xbit0 clk_root LOW VDD bq0 bco0 VDD VSS ducat_dettog_1
xbit1 clk_root LOW VDD bq1 bco1 VDD VSS ducat_dettog_1
xbit2 clk_root LOW VDD bq2 bco2 VDD VSS ducat_dettog_1
xbit3 clk_root LOW VDD bq3 bco3 VDD VSS ducat_dettog_1
xbit4 clk_root LOW VDD bq4 bco4 VDD VSS ducat_dettog_1
xbit5 clk_root LOW VDD bq5 bco5 VDD VSS ducat_dettog_1
xbit6 clk_root LOW VDD bq6 bco6 VDD VSS ducat_dettog_1
xbit7 clk_root LOW VDD bq7 bco7 VDD VSS ducat_dettog_1
xstage0 clk_root LOW VDD sq0 sqn0 VDD VSS ducat_det2r_1
xstage1 clk_root LOW VDD sq1 sqn1 VDD VSS ducat_det2r_1
xstage2 clk_root LOW VDD sq2 sqn2 VDD VSS ducat_det2r_1
xstage3 clk_root LOW VDD sq3 sqn3 VDD VSS ducat_det2r_1
xstrobe rq rqn clk_root LOW VDD VDD VSS sg13g2_dfrbp_1

* edges every 1 ns from 1 ns: 60 ps until 5 ns, then 18.6 ps, 96.6 ps and 0.33 ns for a cycle each
va A 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0
+ 5n 0 5.031n {vdd} 6n {vdd} 6.031n 0 7n 0 7.161n {vdd} 8n {vdd} 8.161n 0
+ 9n 0 9.549n {vdd} 10n {vdd} 10.549n 0)

* the lumped load beside sg13g2_buf_4, both from a 96.6 ps input edge (20 % to 80 %)
xmine D X VDD VSS ducat_clkbuf_4
cmine X 0 {det_pins * det_cap + strobe_cap + wire_cap}
xkit Y4 D VDD VSS sg13g2_buf_4
ckit Y4 0 {det_pins * det_cap + strobe_cap + wire_cap}
vd D 0 pulse(0 {vdd} 0.5n 161p 161p 3.5n 10n)

* internal energy into 1 fF at 18.6 ps input slew, on a supply of its own
xenergy B Y VDDE VSS ducat_clkbuf_4
vdde VDDE 0 {vdd}
cenergy Y 0 1f
vb B 0 pulse(0 {vdd} 1n 31p 31p 2.969n 6n)

.control
tran 2.5p 11n
let half = v(VDD)[0] / 2
let low = v(VDD)[0] * 0.2
let high = v(VDD)[0] * 0.8
meas tran trise trig v(clk_root) val=$&low rise=2 targ v(clk_root) val=$&high rise=2
meas tran tfall trig v(clk_root) val=$&high fall=2 targ v(clk_root) val=$&low fall=2
meas tran thigh trig v(clk_root) val=$&half rise=2 targ v(clk_root) val=$&half fall=2
meas tran tperiod trig v(clk_root) val=$&half fall=1 targ v(clk_root) val=$&half fall=2
let slew_mismatch = 200 * abs(trise - tfall) / (trise + tfall)
let duty_error = abs(100 * thigh / tperiod - 50)
* each edge's delays are taken from the input edge to the next crossing of clk_root, and a delay longer than the
* 1 ns between input edges means that clk_root did not follow, so no mismatch is printed
let worst = 0
let late = 0
foreach edge 2 3 4 5
  let start = (2 * $edge - 1) * 1e-9
  let stop = 2 * $edge * 1e-9
  meas tran tplh_$edge trig v(A) val=$&half rise=1 td=$&start targ v(clk_root) val=$&half rise=1 td=$&start
  meas tran tphl_$edge trig v(A) val=$&half fall=1 td=$&stop targ v(clk_root) val=$&half fall=1 td=$&stop
  let rise = tplh_$edge
  let fall = tphl_$edge
  let mismatch = 200 * abs(rise - fall) / (rise + fall)
  let signed = 200 * (rise - fall) / (rise + fall)
  echo edge $edge: rise $&rise fall $&fall signed $&signed
  if rise > 1e-9
    let late = 1
  end
  if fall > 1e-9
    let late = 1
  end
  if mismatch > worst
    let worst = mismatch
  end
  if $edge = 5
    let slow_mismatch = mismatch
  end
end
meas tran mine_rise trig v(D) val=$&half rise=1 targ v(X) val=$&half rise=1
meas tran mine_fall trig v(D) val=$&half fall=1 targ v(X) val=$&half fall=1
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
if late = 0
  echo delay_mismatch_pct = $&worst
  echo delay_mismatch_slow_input_pct = $&slow_mismatch
end
echo slew_mismatch_pct = $&slew_mismatch
echo duty_error_pct = $&duty_error
echo delay_to_kit_ratio = $&to_kit
echo energy_rise_fj = $&energy_rise
echo energy_fall_fj = $&energy_fall
.endc
.end
