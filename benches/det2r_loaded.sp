* DET2 flip-flop outputs with both Q and Q_N loaded
* Each instance carries the same load on Q and on Q_N, 23.4 fF on xl and 108 fF on xh, so that a delay of one
* output that depends on the load of the other shows against the Liberty, whose tables load the other output
* with 1 fF. Every edge is 96.6 ps (20 % to 80 %) and every state is reached through clock edges. The clock
* edges, 4 ns apart, take Q up on a rising edge and down on a falling edge, set it again, then take it down on a
* rising edge and up on a falling edge. RESET_B clears Q = 1 with CLK low, and again with CLK high after a
* rising edge has set Q.
xl CLK D RB QL QNL VDD VSS ducat_det2r_1
cql QL 0 23.4f
cqnl QNL 0 23.4f
xh CLK D RB QH QNH VDD VSS ducat_det2r_1
cqh QH 0 108f
cqnh QNH 0 108f
vdd VDD 0 {vdd}
vss VSS 0 0

* clock edges at 4, 8, 12, 16, 20, 24 and 32 ns, D 2 ns ahead of each edge, RESET_B low from 26 and from 34 ns
vclk CLK 0 pwl(0 0 4n 0 4.161n {vdd} 8n {vdd} 8.161n 0 12n 0 12.161n {vdd} 16n {vdd} 16.161n 0
+ 20n 0 20.161n {vdd} 24n {vdd} 24.161n 0 32n 0 32.161n {vdd})
vd D 0 pwl(0 0 2n 0 2.161n {vdd} 6n {vdd} 6.161n 0 10n 0 10.161n {vdd} 18n {vdd} 18.161n 0
+ 22n 0 22.161n {vdd})
vrb RB 0 pwl(0 0 0.5n 0 0.661n {vdd} 26n {vdd} 26.161n 0 28n 0 28.161n {vdd} 34n {vdd} 34.161n 0)

.control
tran 1p 38n
let half = v(VDD)[0] / 2
foreach load l h
  meas tran q_rising_rise_$load trig v(CLK) val=$&half rise=1 targ v(Q{$load}) val=$&half rise=1 td=4n
  meas tran qn_rising_fall_$load trig v(CLK) val=$&half rise=1 targ v(QN{$load}) val=$&half fall=1 td=4n
  meas tran q_falling_fall_$load trig v(CLK) val=$&half fall=1 targ v(Q{$load}) val=$&half fall=1 td=8n
  meas tran qn_falling_rise_$load trig v(CLK) val=$&half fall=1 targ v(QN{$load}) val=$&half rise=1 td=8n
  meas tran q_rising_fall_$load trig v(CLK) val=$&half rise=3 targ v(Q{$load}) val=$&half fall=1 td=20n
  meas tran qn_rising_rise_$load trig v(CLK) val=$&half rise=3 targ v(QN{$load}) val=$&half rise=1 td=20n
  meas tran q_falling_rise_$load trig v(CLK) val=$&half fall=3 targ v(Q{$load}) val=$&half rise=1 td=24n
  meas tran qn_falling_fall_$load trig v(CLK) val=$&half fall=3 targ v(QN{$load}) val=$&half fall=1 td=24n
  meas tran q_clear_low_$load trig v(RB) val=$&half fall=1 targ v(Q{$load}) val=$&half fall=1 td=26n
  meas tran qn_clear_low_$load trig v(RB) val=$&half fall=1 targ v(QN{$load}) val=$&half rise=1 td=26n
  meas tran q_clear_high_$load trig v(RB) val=$&half fall=2 targ v(Q{$load}) val=$&half fall=1 td=34n
  meas tran qn_clear_high_$load trig v(RB) val=$&half fall=2 targ v(QN{$load}) val=$&half rise=1 td=34n
end
foreach name q_rising_rise q_rising_fall q_falling_rise q_falling_fall q_clear_low q_clear_high qn_rising_rise qn_rising_fall qn_falling_rise qn_falling_fall qn_clear_low qn_clear_high
  let light = {$name}_l * 1e12
  let heavy = {$name}_h * 1e12
  echo {$name}_23p4f_ps = $&light
  echo {$name}_108f_ps = $&heavy
end
.endc
.end
