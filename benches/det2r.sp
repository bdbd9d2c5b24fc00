* DET2 flip-flop clock to output on the falling clock edge
* ducat_det2r_1 captures 1 on a rising edge of CLK and 0 on the following falling
* edge, from 96.6 ps clock edges (20 % to 80 %); xq has 23.4 fF on Q, xqn 23.4 fF on Q_N,
* and the other output of each carries 1 fF, as the characterised tables are loaded
xq CLK D RB Q QB VDD VSS ducat_det2r_1
cq Q 0 23.4f
cqb QB 0 1f
xqn CLK D RB P PN VDD VSS ducat_det2r_1
cp P 0 1f
cpn PN 0 23.4f
vdd VDD 0 {vdd}
vss VSS 0 0

* reset released before the first edge, D high for the rising edge and low for the falling one
vrb RB 0 pwl(0 0 0.5n 0 0.6n {vdd})
vd D 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vclk CLK 0 pwl(0 0 2n 0 2.161n {vdd} 4.5n {vdd} 4.661n 0)

.control
tran 1p 7n
let half = v(VDD)[0] / 2
meas tran q_rise trig v(CLK) val=$&half rise=1 targ v(Q) val=$&half rise=1
meas tran q_fall trig v(CLK) val=$&half fall=1 targ v(Q) val=$&half fall=1
meas tran qn_rise trig v(CLK) val=$&half fall=1 targ v(PN) val=$&half rise=1
let rising_q_rise_ps = q_rise * 1e12
let falling_q_fall_ps = q_fall * 1e12
let falling_qn_rise_ps = qn_rise * 1e12
echo rising_q_rise_ps = $&rising_q_rise_ps
echo falling_q_fall_ps = $&falling_q_fall_ps
echo falling_qn_rise_ps = $&falling_qn_rise_ps
.endc
.end
