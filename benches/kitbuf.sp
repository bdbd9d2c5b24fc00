* kit buffer delay at two points of the drive-4 grid
* sg13g2_buf_4 into 93.6 fF from 96.6 ps and from 329.4 ps (20 % to 80 %), the
* points at which its characterised delays are checked against this bench; the
* second lies off the table's diagonal, so a table with its axes swapped differs there
xdut X A VDD VSS sg13g2_buf_4
cload X 0 93.6f
xslow Y B VDD VSS sg13g2_buf_4
cslow Y 0 93.6f
vdd VDD 0 {vdd}
vss VSS 0 0

* straight ramps of the slew / 0.6 each way
va A 0 pulse(0 {vdd} 0.5n 161p 161p 2n 5n)
vb B 0 pulse(0 {vdd} 0.5n 549p 549p 2n 5n)

.control
tran 1p 5n
let half = v(VDD)[0] / 2
meas tran rise_delay trig v(A) val=$&half rise=1 targ v(X) val=$&half rise=1
meas tran fall_delay trig v(A) val=$&half fall=1 targ v(X) val=$&half fall=1
meas tran slow_rise_delay trig v(B) val=$&half rise=1 targ v(Y) val=$&half rise=1
meas tran slow_fall_delay trig v(B) val=$&half fall=1 targ v(Y) val=$&half fall=1
let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
let slow_rise_ps = slow_rise_delay * 1e12
let slow_fall_ps = slow_fall_delay * 1e12
echo rise_delay_ps = $&rise_ps
echo fall_delay_ps = $&fall_ps
echo slow_rise_delay_ps = $&slow_rise_ps
echo slow_fall_delay_ps = $&slow_fall_ps
.endc
.end
