* toggle bit clock to output on the falling clock edge, and T to CO
* ducat_dettog_1 keeps Q low through a rising edge with T low, toggles Q up on the next falling
* edge with T high, keeps Q high through a rising edge with T low, and toggles Q down on the
* following falling edge. T moves only while CLK is still, so its edges with Q high give the
* T to CO delays. Every edge is 96.6 ps (20 % to 80 %). xq has 23.4 fF on Q, xco 23.4 fF on CO,
* and the other output of each carries 1 fF, as the characterised tables are loaded.
xq CLK T RB Q CO VDD VSS ducat_dettog_1
cq Q 0 23.4f
cco CO 0 1f
xco CLK T RB P PO VDD VSS ducat_dettog_1
cp P 0 1f
cpo PO 0 23.4f
vdd VDD 0 {vdd}
vss VSS 0 0

* reset released first; T low for the rising edges at 2 ns and 14 ns and high for the falling ones at 8 ns and 20 ns,
* with 3 ns between events so that the slow corners settle
vrb RB 0 pwl(0 0 0.5n 0 0.6n {vdd})
vt T 0 pwl(0 0 5n 0 5.161n {vdd} 11n {vdd} 11.161n 0 17n 0 17.161n {vdd})
vclk CLK 0 pwl(0 0 2n 0 2.161n {vdd} 8n {vdd} 8.161n 0 14n 0 14.161n {vdd} 20n {vdd} 20.161n 0)

.control
tran 1p 24n
let half = v(VDD)[0] / 2
* each output edge is the first after the input event that starts it
meas tran q_rise trig v(CLK) val=$&half fall=1 targ v(Q) val=$&half rise=1 td=8n
meas tran q_fall trig v(CLK) val=$&half fall=2 targ v(Q) val=$&half fall=1 td=20n
meas tran co_rise trig v(CLK) val=$&half fall=1 targ v(PO) val=$&half rise=1 td=8n
meas tran co_fall trig v(CLK) val=$&half fall=2 targ v(PO) val=$&half fall=1 td=20n
meas tran t_fall trig v(T) val=$&half fall=1 targ v(PO) val=$&half fall=1 td=11n
meas tran t_rise trig v(T) val=$&half rise=2 targ v(PO) val=$&half rise=1 td=17n
let falling_q_rise_ps = q_rise * 1e12
let falling_q_fall_ps = q_fall * 1e12
let falling_co_rise_ps = co_rise * 1e12
let falling_co_fall_ps = co_fall * 1e12
let t_co_rise_ps = t_rise * 1e12
let t_co_fall_ps = t_fall * 1e12
echo falling_q_rise_ps = $&falling_q_rise_ps
echo falling_q_fall_ps = $&falling_q_fall_ps
echo falling_co_rise_ps = $&falling_co_rise_ps
echo falling_co_fall_ps = $&falling_co_fall_ps
echo t_co_rise_ps = $&t_co_rise_ps
echo t_co_fall_ps = $&t_co_fall_ps
.endc
.end
