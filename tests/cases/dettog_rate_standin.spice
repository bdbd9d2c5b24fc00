* stand-in for ducat_dettog_1 in the toggle-rate bench's unit tests
* Q and CO toggle 50 ps after the 50 % point of every CLK edge, from low at the release of RESET_B, and follow
* with a time constant of {tau_rise} rising after a rising edge and {tau_fall} falling after a falling edge, as
* a bit whose first edge rises sees them, and of {tau_late_rise} rising after a falling edge and {tau_late_fall}
* falling after a rising edge, as a bit whose first edge falls sees them.
.subckt ducat_dettog_1 CLK T RESET_B Q CO VDD VSS
tdelay CLK VSS late VSS z0=50 td=50p
rend late VSS 50
bstart start VSS i = v(RESET_B, VSS) < v(VDD, VSS) / 2 ? (v(start, VSS) - v(CLK, VSS)) * 10m : 0
cstart start VSS 1p
bstep step VSS v = (v(late, VSS) > v(VDD, VSS) / 2) != (v(start, VSS) > v(VDD, VSS) / 2) ? v(VDD, VSS) : 0
blag step lag i = (v(step, VSS) - v(lag, VSS)) * 1f / (v(late, VSS) > v(VDD, VSS) / 2 ? (v(step, VSS) > v(lag, VSS) ? {tau_rise} : {tau_late_fall}) : (v(step, VSS) > v(lag, VSS) ? {tau_late_rise} : {tau_fall}))
clag lag VSS 1f
bq Q VSS v = v(lag, VSS)
bco CO VSS v = v(lag, VSS) * (v(T, VSS) > v(VDD, VSS) / 2)
.ends
