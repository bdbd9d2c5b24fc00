* column driver into 500 fF of column line
.param column=500f
vdd VDD 0 {vdd}
vss VSS 0 0

* A to Z with the driver enabled
xdrive A1 VDD Z1 VDD VSS ducat_coldrv_4
c1 Z1 0 {column}
va A1 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)

* OE to Z, from the other rail to a high and to a low level
xrise VDD OE Z2 VDD VSS ducat_coldrv_4
xfall VSS OE Z3 VDD VSS ducat_coldrv_4
c2 Z2 0 {column}
c3 Z3 0 {column}
voe OE 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
.ic v(Z2)=0 v(Z3)={vdd}

* Z ramped through the driver held off, for its charge
xoff VDD VSS Z4 VDD VSS ducat_coldrv_4
vz Z4 0 pwl(0 0 1n 0 2n {vdd} 6n {vdd} 7n 0)

* Z held at either rail with the driver off
xhigh VDD VSS Z5 VDD VSS ducat_coldrv_4
xlow VDD VSS Z6 VDD VSS ducat_coldrv_4
vhigh Z5 0 {vdd}
vlow Z6 0 0

.control
op
let leakage = 1e9 * abs(i(vhigh))
if abs(i(vlow)) > abs(i(vhigh))
  let leakage = 1e9 * abs(i(vlow))
end
echo off_leakage_na = $&leakage
tran 2p 12n
let half = v(VDD)[0] / 2
let swing = v(VDD)[0]
meas tran tplh trig v(A1) val=$&half rise=1 targ v(Z1) val=$&half rise=1
meas tran tphl trig v(A1) val=$&half fall=1 targ v(Z1) val=$&half fall=1
meas tran tenr trig v(OE) val=$&half rise=1 targ v(Z2) val=$&half rise=1
meas tran tenf trig v(OE) val=$&half rise=1 targ v(Z3) val=$&half fall=1
meas tran qrise integ i(vz) from=0.9n to=3n
meas tran qfall integ i(vz) from=5.9n to=8n
let delay = 1e12 * tplh
if tphl > tplh
  let delay = 1e12 * tphl
end
let enable = 1e12 * tenr
if tenf > tenr
  let enable = 1e12 * tenf
end
let crise = 1e15 * abs(qrise) / swing
let cfall = 1e15 * abs(qfall) / swing
let capacitance = crise
if cfall > crise
  let capacitance = cfall
end
echo delay_ps = $&delay
echo enable_ps = $&enable
echo off_capacitance_ff = $&capacitance
echo off_capacitance_rise_ff = $&crise
echo off_capacitance_fall_ff = $&cfall
.endc
.end
