* kit buffer delay at one point of the drive-4 grid
* sg13g2_buf_4 from 96.6 ps (20 % to 80 %) into 93.6 fF, the point at which
* its characterised delays are checked against this bench
xdut X A VDD VSS sg13g2_buf_4
vdd VDD 0 {vdd}
vss VSS 0 0
cload X 0 93.6f

* a straight ramp of 96.6 ps / 0.6 each way
va A 0 pulse(0 {vdd} 0.5n 161p 161p 2n 5n)

.control
tran 1p 5n
let half = v(VDD)[0] / 2
meas tran rise_delay trig v(A) val=$&half rise=1 targ v(X) val=$&half rise=1
meas tran fall_delay trig v(A) val=$&half fall=1 targ v(X) val=$&half fall=1
let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
echo rise_delay_ps = $&rise_ps
echo fall_delay_ps = $&fall_ps
.endc
.end
