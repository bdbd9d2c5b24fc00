* stand-ins for the clock buffer bench's unit tests
* X switches when A crosses half the supply and follows with a time constant that each cycle of the bench's input
* sets on its own: {rise_k} rising and {fall_k} falling, for k = 1 while A runs with 60 ps edges (up to 5 ns), then
* 2, 3 and 4 for the cycles of 18.6 ps, 96.6 ps and 0.33 ns edges, so that each delay is the time constant times
* ln 2 whatever X drives. The load cells are their clock pin's capacitance alone.
.subckt ducat_clkbuf_4 A X VDD VSS
bstep step VSS v = v(VDD, VSS) * (1 + tanh(20 * (v(A, VSS) - v(VDD, VSS) / 2))) / 2
blag step lag i = (v(step, VSS) - v(lag, VSS)) * 1f / (v(step, VSS) > v(lag, VSS) ?
+ (time < 5n ? {rise_1} : time < 7n ? {rise_2} : time < 9n ? {rise_3} : {rise_4}) :
+ (time < 5n ? {fall_1} : time < 7n ? {fall_2} : time < 9n ? {fall_3} : {fall_4}))
clag lag VSS 1f
bx X VSS v = v(lag, VSS)
.ends

.subckt sg13g2_buf_4 X A VDD VSS
bstep step VSS v = v(VDD, VSS) * (1 + tanh(20 * (v(A, VSS) - v(VDD, VSS) / 2))) / 2
blag step lag i = (v(step, VSS) - v(lag, VSS)) * 1f / 60p
clag lag VSS 1f
bx X VSS v = v(lag, VSS)
.ends

.subckt ducat_dettog_1 CLK T RESET_B Q CO VDD VSS
cclk CLK VSS 3f
.ends

.subckt ducat_det2r_1 CLK D RESET_B Q Q_N VDD VSS
cclk CLK VSS 3f
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cclk CLK VSS 3f
.ends
