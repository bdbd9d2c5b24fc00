* ducat_det2r_1 setup, hold, recovery, removal and pulse width at one grid point, from clocked states
* The driver ducat.constraint_deck puts the corner's header, the cell's netlist and the grid point's
* parameters (slews and Liberty values, in seconds) in place of this title line.
.options method=gear reltol=1e-4 trtol=1
* With trtol=1 a 10 ps step gave the pass and fail boundaries of a 1 ps step within 0.5 ps, at a fifth of the time.
* A value must pass 2 ps past it and fail 5 ps short of it, so a table 3 ps optimistic is a miss.
.param plus=2p minus=5p
.param edge=7.5n finish=11.5n early=2n
.param data_ramp={constrained_slew / 0.6} clock_ramp={related_slew / 0.6} pulse_ramp={pulse_slew / 0.6}
.param prep_ramp=31p begin={edge - clock_ramp / 2 - 50p}
.param second={begin - 3.08n} first={second - 1.031n} settle={second + 1.031n}
.csparam edge = {edge}
.csparam finish = {finish}

* Before its own edges every trial's clock leaves its level at first and comes back at second, with D at the
* stored value, and D joins the trial's own source at settle, so that each node starts from what clock edges
* leave on it rather than from an operating point. As in the characteriser's walk, each clock phase lasts 1 ns with 31 ps edges, the data move 1 ns after
* the last clock edge, and the trial's first edge starts about 3 ns after it: the floating nodes of the clocked
* stacks leak meanwhile, and a 0.5 ns phase moved a bound by 2 to 4 ps at slow 125 C.
.global prep release
vprep prep 0 pwl(0 0 {first} 0 {first + prep_ramp} 1 {second} 1 {second + prep_ramp} 0)
vrelease release 0 pwl(0 0 {settle} 0 {settle + prep_ramp} 1)

* one trial with its stored state; level is CLK, data is D and cleared is RESET_B low at the start
.subckt trial clk d rb q vdd level=0 data=0 stored=0 cleared=0
.param kept={stored * (1 - cleared)}
.param held={kept + cleared * data}
* a trial that starts with the clock high takes its stored value on the rising edge at wake, from a stored 0
.param start={kept * (1 - level)}
.param wake={first - 1.031n - level * kept * 0.994n}
vwake awake 0 pwl(0 0 {wake} 0 {wake + prep_ramp} 1)
bclk ck 0 v = v(clk) + {(1 - 2 * level) * vdd} * v(prep) - {level * vdd} * (1 - v(awake))
bd dd 0 v = {held * vdd} + (v(d) - {held * vdd}) * v(release)
xdut ck dd rb q qn vdd 0 ducat_det2r_1
cq q 0 1f
cqn qn 0 1f
.ic v(xdut.a1)={start * vdd} v(xdut.a2)={(1 - start) * vdd}
.ic v(xdut.b1)={start * vdd} v(xdut.b2)={(1 - start) * vdd}
.ic v(xdut.m)={start * vdd} v(q)={start * vdd} v(qn)={(1 - start) * vdd}
.ends

* a straight ramp with its 50 % point at the given time
.subckt step out at=1n ramp=1p from=0 to=1
v1 out 0 pwl(0 {from * vdd} {at - ramp / 2} {from * vdd} {at + ramp / 2} {to * vdd})
.ends

* a pulse away from the level from, with width between its 50 % points
.subckt pulse out at=1n width=1n ramp=1p from=0
v1 out 0 pwl(0 {from * vdd} {at - ramp / 2} {from * vdd} {at + ramp / 2} {(1 - from) * vdd}
+ {at + width - ramp / 2} {(1 - from) * vdd} {at + width + ramp / 2} {from * vdd})
.ends

vdd vdd 0 {vdd}

* clock edges
xclock_rise clock_rise step at={edge} ramp={clock_ramp} from=0 to=1
xclock_fall clock_fall step at={edge} ramp={clock_ramp} from=1 to=0
xpulse_clock_rise pulse_clock_rise step at={edge} ramp={pulse_ramp} from=0 to=1
xpulse_clock_fall pulse_clock_fall step at={edge} ramp={pulse_ramp} from=1 to=0
xreset_fall reset_fall step at={edge} ramp={pulse_ramp} from=1 to=0

* clock to Q with D holding its value through the edge (hold), and reset to Q with a long pulse
xref_rising_up clock_rise vdd vdd q_ref_rising_up vdd trial level=0 data=1 stored=0
xref_rising_down clock_rise 0 vdd q_ref_rising_down vdd trial level=0 data=0 stored=1
xref_falling_up clock_fall vdd vdd q_ref_falling_up vdd trial level=1 data=1 stored=0
xref_falling_down clock_fall 0 vdd q_ref_falling_down vdd trial level=1 data=0 stored=1
xref_pulse_rising_up pulse_clock_rise vdd vdd q_ref_pulse_rising_up vdd trial level=0 data=1 stored=0
xref_pulse_rising_down pulse_clock_rise 0 vdd q_ref_pulse_rising_down vdd trial level=0 data=0 stored=1
xref_pulse_falling_up pulse_clock_fall vdd vdd q_ref_pulse_falling_up vdd trial level=1 data=1 stored=0
xref_pulse_falling_down pulse_clock_fall 0 vdd q_ref_pulse_falling_down vdd trial level=1 data=0 stored=1
xref_reset_low 0 vdd reset_fall q_ref_reset_low vdd trial level=0 data=1 stored=1
xref_reset_high vdd vdd reset_fall q_ref_reset_high vdd trial level=1 data=1 stored=1

* clock to Q with D changed 2 ns before the edge (setup), and with RESET_B released 2 ns before it (recovery)
xd_early_up d_early_up step at={edge - early} ramp={data_ramp} from=0 to=1
xd_early_down d_early_down step at={edge - early} ramp={data_ramp} from=1 to=0
xref_setup_rising_up clock_rise d_early_up vdd q_ref_setup_rising_up vdd trial level=0 data=0 stored=0
xref_setup_rising_down clock_rise d_early_down vdd q_ref_setup_rising_down vdd trial level=0 data=1 stored=1
xref_setup_falling_up clock_fall d_early_up vdd q_ref_setup_falling_up vdd trial level=1 data=0 stored=0
xref_setup_falling_down clock_fall d_early_down vdd q_ref_setup_falling_down vdd trial level=1 data=1 stored=1
xref_recovery_rising clock_rise vdd d_early_up q_ref_recovery_rising vdd trial level=0 data=1 cleared=1
xref_recovery_falling clock_fall vdd d_early_up q_ref_recovery_falling vdd trial level=1 data=1 cleared=1

* setup, D changing before the edge
xd_setup_rising_rise_plus d_setup_rising_rise_plus step at={edge - setup_rising_rise - plus} ramp={data_ramp} from=0 to=1
xd_setup_rising_rise_minus d_setup_rising_rise_minus step at={edge - setup_rising_rise + minus} ramp={data_ramp} from=0 to=1
xsetup_rising_rise_plus clock_rise d_setup_rising_rise_plus vdd q_setup_rising_rise_plus vdd trial level=0 data=0 stored=0
xsetup_rising_rise_minus clock_rise d_setup_rising_rise_minus vdd q_setup_rising_rise_minus vdd trial level=0 data=0 stored=0

xd_setup_rising_fall_plus d_setup_rising_fall_plus step at={edge - setup_rising_fall - plus} ramp={data_ramp} from=1 to=0
xd_setup_rising_fall_minus d_setup_rising_fall_minus step at={edge - setup_rising_fall + minus} ramp={data_ramp} from=1 to=0
xsetup_rising_fall_plus clock_rise d_setup_rising_fall_plus vdd q_setup_rising_fall_plus vdd trial level=0 data=1 stored=1
xsetup_rising_fall_minus clock_rise d_setup_rising_fall_minus vdd q_setup_rising_fall_minus vdd trial level=0 data=1 stored=1

xd_setup_falling_rise_plus d_setup_falling_rise_plus step at={edge - setup_falling_rise - plus} ramp={data_ramp} from=0 to=1
xd_setup_falling_rise_minus d_setup_falling_rise_minus step at={edge - setup_falling_rise + minus} ramp={data_ramp} from=0 to=1
xsetup_falling_rise_plus clock_fall d_setup_falling_rise_plus vdd q_setup_falling_rise_plus vdd trial level=1 data=0 stored=0
xsetup_falling_rise_minus clock_fall d_setup_falling_rise_minus vdd q_setup_falling_rise_minus vdd trial level=1 data=0 stored=0

xd_setup_falling_fall_plus d_setup_falling_fall_plus step at={edge - setup_falling_fall - plus} ramp={data_ramp} from=1 to=0
xd_setup_falling_fall_minus d_setup_falling_fall_minus step at={edge - setup_falling_fall + minus} ramp={data_ramp} from=1 to=0
xsetup_falling_fall_plus clock_fall d_setup_falling_fall_plus vdd q_setup_falling_fall_plus vdd trial level=1 data=1 stored=1
xsetup_falling_fall_minus clock_fall d_setup_falling_fall_minus vdd q_setup_falling_fall_minus vdd trial level=1 data=1 stored=1

* hold, D changing after the edge away from the value that Q must take
xd_hold_rising_rise_plus d_hold_rising_rise_plus step at={edge + hold_rising_rise + plus} ramp={data_ramp} from=0 to=1
xd_hold_rising_rise_minus d_hold_rising_rise_minus step at={edge + hold_rising_rise - minus} ramp={data_ramp} from=0 to=1
xhold_rising_rise_plus clock_rise d_hold_rising_rise_plus vdd q_hold_rising_rise_plus vdd trial level=0 data=0 stored=1
xhold_rising_rise_minus clock_rise d_hold_rising_rise_minus vdd q_hold_rising_rise_minus vdd trial level=0 data=0 stored=1

xd_hold_rising_fall_plus d_hold_rising_fall_plus step at={edge + hold_rising_fall + plus} ramp={data_ramp} from=1 to=0
xd_hold_rising_fall_minus d_hold_rising_fall_minus step at={edge + hold_rising_fall - minus} ramp={data_ramp} from=1 to=0
xhold_rising_fall_plus clock_rise d_hold_rising_fall_plus vdd q_hold_rising_fall_plus vdd trial level=0 data=1 stored=0
xhold_rising_fall_minus clock_rise d_hold_rising_fall_minus vdd q_hold_rising_fall_minus vdd trial level=0 data=1 stored=0

xd_hold_falling_rise_plus d_hold_falling_rise_plus step at={edge + hold_falling_rise + plus} ramp={data_ramp} from=0 to=1
xd_hold_falling_rise_minus d_hold_falling_rise_minus step at={edge + hold_falling_rise - minus} ramp={data_ramp} from=0 to=1
xhold_falling_rise_plus clock_fall d_hold_falling_rise_plus vdd q_hold_falling_rise_plus vdd trial level=1 data=0 stored=1
xhold_falling_rise_minus clock_fall d_hold_falling_rise_minus vdd q_hold_falling_rise_minus vdd trial level=1 data=0 stored=1

xd_hold_falling_fall_plus d_hold_falling_fall_plus step at={edge + hold_falling_fall + plus} ramp={data_ramp} from=1 to=0
xd_hold_falling_fall_minus d_hold_falling_fall_minus step at={edge + hold_falling_fall - minus} ramp={data_ramp} from=1 to=0
xhold_falling_fall_plus clock_fall d_hold_falling_fall_plus vdd q_hold_falling_fall_plus vdd trial level=1 data=1 stored=0
xhold_falling_fall_minus clock_fall d_hold_falling_fall_minus vdd q_hold_falling_fall_minus vdd trial level=1 data=1 stored=0

* recovery and removal, from a cleared cell with D high
xr_recovery_rising_plus r_recovery_rising_plus step at={edge - recovery_rising - plus} ramp={data_ramp} from=0 to=1
xr_recovery_rising_minus r_recovery_rising_minus step at={edge - recovery_rising + minus} ramp={data_ramp} from=0 to=1
xrecovery_rising_plus clock_rise vdd r_recovery_rising_plus q_recovery_rising_plus vdd trial level=0 data=1 cleared=1
xrecovery_rising_minus clock_rise vdd r_recovery_rising_minus q_recovery_rising_minus vdd trial level=0 data=1 cleared=1

xr_recovery_falling_plus r_recovery_falling_plus step at={edge - recovery_falling - plus} ramp={data_ramp} from=0 to=1
xr_recovery_falling_minus r_recovery_falling_minus step at={edge - recovery_falling + minus} ramp={data_ramp} from=0 to=1
xrecovery_falling_plus clock_fall vdd r_recovery_falling_plus q_recovery_falling_plus vdd trial level=1 data=1 cleared=1
xrecovery_falling_minus clock_fall vdd r_recovery_falling_minus q_recovery_falling_minus vdd trial level=1 data=1 cleared=1

xr_removal_rising_plus r_removal_rising_plus step at={edge + removal_rising + plus} ramp={data_ramp} from=0 to=1
xr_removal_rising_minus r_removal_rising_minus step at={edge + removal_rising - minus} ramp={data_ramp} from=0 to=1
xremoval_rising_plus clock_rise vdd r_removal_rising_plus q_removal_rising_plus vdd trial level=0 data=1 cleared=1
xremoval_rising_minus clock_rise vdd r_removal_rising_minus q_removal_rising_minus vdd trial level=0 data=1 cleared=1

xr_removal_falling_plus r_removal_falling_plus step at={edge + removal_falling + plus} ramp={data_ramp} from=0 to=1
xr_removal_falling_minus r_removal_falling_minus step at={edge + removal_falling - minus} ramp={data_ramp} from=0 to=1
xremoval_falling_plus clock_fall vdd r_removal_falling_plus q_removal_falling_plus vdd trial level=1 data=1 cleared=1
xremoval_falling_minus clock_fall vdd r_removal_falling_minus q_removal_falling_minus vdd trial level=1 data=1 cleared=1

* clock pulses, D at the new value from the start
xc_clock_high_plus c_clock_high_plus pulse at={edge} width={pulse_clock_high + plus} ramp={pulse_ramp} from=0
xc_clock_high_minus c_clock_high_minus pulse at={edge} width={pulse_clock_high - minus} ramp={pulse_ramp} from=0
xpulse_clock_high_up_plus c_clock_high_plus vdd vdd q_pulse_clock_high_up_plus vdd trial level=0 data=1 stored=0
xpulse_clock_high_up_minus c_clock_high_minus vdd vdd q_pulse_clock_high_up_minus vdd trial level=0 data=1 stored=0
xpulse_clock_high_down_plus c_clock_high_plus 0 vdd q_pulse_clock_high_down_plus vdd trial level=0 data=0 stored=1
xpulse_clock_high_down_minus c_clock_high_minus 0 vdd q_pulse_clock_high_down_minus vdd trial level=0 data=0 stored=1

xc_clock_low_plus c_clock_low_plus pulse at={edge} width={pulse_clock_low + plus} ramp={pulse_ramp} from=1
xc_clock_low_minus c_clock_low_minus pulse at={edge} width={pulse_clock_low - minus} ramp={pulse_ramp} from=1
xpulse_clock_low_up_plus c_clock_low_plus vdd vdd q_pulse_clock_low_up_plus vdd trial level=1 data=1 stored=0
xpulse_clock_low_up_minus c_clock_low_minus vdd vdd q_pulse_clock_low_up_minus vdd trial level=1 data=1 stored=0
xpulse_clock_low_down_plus c_clock_low_plus 0 vdd q_pulse_clock_low_down_plus vdd trial level=1 data=0 stored=1
xpulse_clock_low_down_minus c_clock_low_minus 0 vdd q_pulse_clock_low_down_minus vdd trial level=1 data=0 stored=1

* reset pulses with the clock still, from a stored 1
xr_reset_plus r_reset_plus pulse at={edge} width={pulse_reset_low + plus} ramp={pulse_ramp} from=1
xr_reset_minus r_reset_minus pulse at={edge} width={pulse_reset_low - minus} ramp={pulse_ramp} from=1
xreset_clock_low_plus 0 vdd r_reset_plus q_reset_clock_low_plus vdd trial level=0 data=1 stored=1
xreset_clock_low_minus 0 vdd r_reset_minus q_reset_clock_low_minus vdd trial level=0 data=1 stored=1
xreset_clock_high_plus vdd vdd r_reset_plus q_reset_clock_high_plus vdd trial level=1 data=1 stored=1
xreset_clock_high_minus vdd vdd r_reset_minus q_reset_clock_high_minus vdd trial level=1 data=1 stored=1

.control
tran 10p 11.6n
let supply = v(vdd)[0]
let half = supply / 2

* reference delays
foreach name rising_up falling_up pulse_rising_up pulse_falling_up setup_rising_up setup_falling_up recovery_rising recovery_falling
  meas tran ref_$name trig at=$&edge targ v(q_ref_$name) val=$&half rise=1
end
foreach name rising_down falling_down pulse_rising_down pulse_falling_down reset_low reset_high setup_rising_down setup_falling_down
  meas tran ref_$name trig at=$&edge targ v(q_ref_$name) val=$&half fall=1
end

* Q must be past 50 % of the new value from edge + 1.1 ref to the end, and within 10 % of it at the end.
* The value at the deadline is taken on its own, because min and max start at the first time point after it.
let deadline = edge + 1.1 * ref_setup_rising_up
foreach name setup_rising_rise_plus setup_rising_rise_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_recovery_rising
foreach name recovery_rising_plus recovery_rising_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_rising_up
foreach name hold_rising_fall_plus hold_rising_fall_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_setup_falling_up
foreach name setup_falling_rise_plus setup_falling_rise_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_recovery_falling
foreach name recovery_falling_plus recovery_falling_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_falling_up
foreach name hold_falling_fall_plus hold_falling_fall_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_pulse_rising_up
foreach name pulse_clock_high_up_plus pulse_clock_high_up_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_pulse_falling_up
foreach name pulse_clock_low_up_plus pulse_clock_low_up_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_setup_rising_down
foreach name setup_rising_fall_plus setup_rising_fall_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_rising_down
foreach name hold_rising_rise_plus hold_rising_rise_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_setup_falling_down
foreach name setup_falling_fall_plus setup_falling_fall_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_falling_down
foreach name hold_falling_rise_plus hold_falling_rise_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_pulse_rising_down
foreach name pulse_clock_high_down_plus pulse_clock_high_down_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_pulse_falling_down
foreach name pulse_clock_low_down_plus pulse_clock_low_down_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_reset_low
foreach name reset_clock_low_plus reset_clock_low_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_reset_high
foreach name reset_clock_high_plus reset_clock_high_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end

* a removal trial passes where Q never reaches 50 %
foreach name removal_rising_plus removal_rising_minus removal_falling_plus removal_falling_minus
  meas tran most_$name max v(q_$name) from=0 to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (most_$name lt half) and (last_$name lt 0.1 * supply)
end

* a pulse width holds for every case at once
foreach sign plus minus
  let pass_pulse_clock_high_$sign = pass_pulse_clock_high_up_$sign and pass_pulse_clock_high_down_$sign
  let pass_pulse_clock_low_$sign = pass_pulse_clock_low_up_$sign and pass_pulse_clock_low_down_$sign
  let pass_pulse_reset_low_$sign = pass_reset_clock_low_$sign and pass_reset_clock_high_$sign
end

* misses
let misses = 0
foreach name setup_rising_rise setup_rising_fall setup_falling_rise setup_falling_fall hold_rising_rise hold_rising_fall hold_falling_rise hold_falling_fall recovery_rising recovery_falling removal_rising removal_falling pulse_clock_high pulse_clock_low pulse_reset_low
  let failed = 1 - pass_{$name}_plus
  let passed = pass_{$name}_minus
  if failed ne 0
    echo miss: $name fails at its value plus 2 ps
  end
  if passed ne 0
    echo miss: $name passes at its value minus 5 ps
  end
  let misses = misses + failed + passed
end
echo crosscheck_misses = $&misses
.endc
.end
