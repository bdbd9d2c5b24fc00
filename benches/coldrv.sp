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

* OE falling while the driver holds Z against a stiff source at mid-rail
xdislow VSS OED Z7 VDD VSS ducat_coldrv_4
xdishigh VDD OED Z8 VDD VSS ducat_coldrv_4
rhold7 Z7 H7 1
rhold8 Z8 H8 1
vhold7 H7 0 {vdd / 2}
vhold8 H8 0 {vdd / 2}
voed OED 0 pulse(0 {vdd} 0.5n 161p 161p 3n 20n)

* OE rising into 1 fF from the other rail, each on a supply of its own for the energy
xenhigh VDD OEE Z9 VDDH VSS ducat_coldrv_4
xenlow VSS OEE Z10 VDDL VSS ducat_coldrv_4
vddh VDDH 0 {vdd}
vddl VDDL 0 {vdd}
c9 Z9 0 1f
c10 Z10 0 1f
voee OEE 0 pulse(0 {vdd} 1n 31p 31p 5n 20n)
.ic v(Z9)=0 v(Z10)={vdd}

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
* disable time: OE at half swing to the holder current at 10 % of its enabled value
meas tran ion7 find i(vhold7) at=3.6n
meas tran ion8 find i(vhold8) at=3.6n
let off7 = 0.1 * ion7
let off8 = 0.1 * ion8
meas tran tdis7 trig v(OED) val=$&half fall=1 targ i(vhold7) val=$&off7 td=3.6n cross=1
meas tran tdis8 trig v(OED) val=$&half fall=1 targ i(vhold8) val=$&off8 td=3.6n cross=1
let disable_low = 1e12 * tdis7
let disable_high = 1e12 * tdis8

* enable energy: supply charge less the standing current and the load's C V^2
meas tran qh integ i(vddh) from=0.95n to=3n
meas tran qlo integ i(vddl) from=0.95n to=3n
meas tran ih find i(vddh) at=3n
meas tran il find i(vddl) at=3n
let energy_high = 1e15 * (-swing * (qh - ih * 2.05n) - 1f * swing * swing)
let energy_low = 1e15 * (-swing * (qlo - il * 2.05n))

echo delay_ps = $&delay
echo enable_ps = $&enable
echo off_capacitance_ff = $&capacitance
echo off_capacitance_rise_ff = $&crise
echo off_capacitance_fall_ff = $&cfall
echo disable_from_low_ps = $&disable_low
echo disable_from_high_ps = $&disable_high
echo enable_energy_rise_fj = $&energy_high
echo enable_energy_fall_fj = $&energy_low
.endc
.end
