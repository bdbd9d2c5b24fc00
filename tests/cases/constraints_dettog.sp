* ducat_dettog_1 setup and hold of T at one grid point, in both stored states, from clocked states
* The driver ducat.constraint_deck puts the corner's header, the cell's netlist and the grid point's
* parameters (slews and Liberty values) in place of this title line.
.options method=gear reltol=1e-4 trtol=1
* A value must pass 2 ps past it and fail 5 ps short of it, so a table 3 ps optimistic is a miss.
.param plus=2p minus=5p
.param edge=7.5n finish=11.5n early=2n
.param data_ramp={constrained_slew / 0.6} clock_ramp={related_slew / 0.6}
.param prep_ramp=31p start={edge - clock_ramp / 2 - 50p}
.param second={start - 3.08n} first={second - 1.031n} wake={first - 1.031n} settle={second + 1.031n}
.csparam edge = {edge}
.csparam finish = {finish}

* Before its own edges every trial's clock leaves its level at first and comes back at second, with T low so
* that Q keeps its state, and T joins the trial's own source at settle, so that each node starts from what clock edges
* leave on it rather than from an operating point. A trial that starts with the clock high first sees it rise at
* wake. As in the characteriser's walk, each clock phase lasts 1 ns with 31 ps edges, the data move 1 ns after
* the last clock edge, and the trial's first edge starts about 3 ns after it: the floating nodes of the clocked
* stacks leak meanwhile, and a 0.5 ns phase moved a bound by 2 to 4 ps at slow 125 C.
.global prep release wake
vprep prep 0 pwl(0 0 {first} 0 {first + prep_ramp} 1 {second} 1 {second + prep_ramp} 0)
vrelease release 0 pwl(0 0 {settle} 0 {settle + prep_ramp} 1)
vwake wake 0 pwl(0 0 {wake} 0 {wake + prep_ramp} 1)

* one trial; level is CLK and toggle is T at the start, and stored is Q
* Only the labelled storage nodes are set, because m, qn and x then follow from the latch that drives the multiplexer.
.subckt trial clk t q vdd level=0 toggle=0 stored=0
bclk ck 0 v = v(clk) + {(1 - 2 * level) * vdd} * v(prep) - {level * vdd} * (1 - v(wake))
bt tt 0 v = v(t) * v(release)
xdut ck tt vdd q co vdd 0 ducat_dettog_1
cq q 0 1f
cco co 0 1f
.ic v(xdut.a1)={stored * vdd} v(xdut.a2)={(1 - stored) * vdd}
.ic v(xdut.b1)={stored * vdd} v(xdut.b2)={(1 - stored) * vdd}
.ic v(q)={stored * vdd}
.ends

* a straight ramp with its 50 % point at the given time
.subckt step out at=1n ramp=1p from=0 to=1
v1 out 0 pwl(0 {from * vdd} {at - ramp / 2} {from * vdd} {at + ramp / 2} {to * vdd})
.ends

vdd vdd 0 {vdd}

* clock edges
xclock_rise clock_rise step at={edge} ramp={clock_ramp} from=0 to=1
xclock_fall clock_fall step at={edge} ramp={clock_ramp} from=1 to=0

* toggles with T raised 2 ns before the edge, which time a setup of T rising
xt_early t_early step at={edge - early} ramp={data_ramp} from=0 to=1
xref_early_rising_q0 clock_rise t_early q_ref_early_rising_q0 vdd trial level=0 toggle=0 stored=0
xref_early_rising_q1 clock_rise t_early q_ref_early_rising_q1 vdd trial level=0 toggle=0 stored=1
xref_early_falling_q0 clock_fall t_early q_ref_early_falling_q0 vdd trial level=1 toggle=0 stored=0
xref_early_falling_q1 clock_fall t_early q_ref_early_falling_q1 vdd trial level=1 toggle=0 stored=1

* toggles with T held high, which time a hold of T falling
xref_high_rising_q0 clock_rise vdd q_ref_high_rising_q0 vdd trial level=0 toggle=1 stored=0
xref_high_rising_q1 clock_rise vdd q_ref_high_rising_q1 vdd trial level=0 toggle=1 stored=1
xref_high_falling_q0 clock_fall vdd q_ref_high_falling_q0 vdd trial level=1 toggle=1 stored=0
xref_high_falling_q1 clock_fall vdd q_ref_high_falling_q1 vdd trial level=1 toggle=1 stored=1

* setup, T rising before the edge, so Q toggles
xt_setup_rising_rise_plus t_setup_rising_rise_plus step at={edge - setup_rising_rise - plus} ramp={data_ramp} from=0 to=1
xt_setup_rising_rise_minus t_setup_rising_rise_minus step at={edge - setup_rising_rise + minus} ramp={data_ramp} from=0 to=1
xsetup_rising_rise_q0_plus clock_rise t_setup_rising_rise_plus q_setup_rising_rise_q0_plus vdd trial level=0 toggle=0 stored=0
xsetup_rising_rise_q1_plus clock_rise t_setup_rising_rise_plus q_setup_rising_rise_q1_plus vdd trial level=0 toggle=0 stored=1
xsetup_rising_rise_q0_minus clock_rise t_setup_rising_rise_minus q_setup_rising_rise_q0_minus vdd trial level=0 toggle=0 stored=0
xsetup_rising_rise_q1_minus clock_rise t_setup_rising_rise_minus q_setup_rising_rise_q1_minus vdd trial level=0 toggle=0 stored=1

xt_setup_falling_rise_plus t_setup_falling_rise_plus step at={edge - setup_falling_rise - plus} ramp={data_ramp} from=0 to=1
xt_setup_falling_rise_minus t_setup_falling_rise_minus step at={edge - setup_falling_rise + minus} ramp={data_ramp} from=0 to=1
xsetup_falling_rise_q0_plus clock_fall t_setup_falling_rise_plus q_setup_falling_rise_q0_plus vdd trial level=1 toggle=0 stored=0
xsetup_falling_rise_q1_plus clock_fall t_setup_falling_rise_plus q_setup_falling_rise_q1_plus vdd trial level=1 toggle=0 stored=1
xsetup_falling_rise_q0_minus clock_fall t_setup_falling_rise_minus q_setup_falling_rise_q0_minus vdd trial level=1 toggle=0 stored=0
xsetup_falling_rise_q1_minus clock_fall t_setup_falling_rise_minus q_setup_falling_rise_q1_minus vdd trial level=1 toggle=0 stored=1

* setup, T falling before the edge, so Q keeps its state
xt_setup_rising_fall_plus t_setup_rising_fall_plus step at={edge - setup_rising_fall - plus} ramp={data_ramp} from=1 to=0
xt_setup_rising_fall_minus t_setup_rising_fall_minus step at={edge - setup_rising_fall + minus} ramp={data_ramp} from=1 to=0
xsetup_rising_fall_q0_plus clock_rise t_setup_rising_fall_plus q_setup_rising_fall_q0_plus vdd trial level=0 toggle=1 stored=0
xsetup_rising_fall_q1_plus clock_rise t_setup_rising_fall_plus q_setup_rising_fall_q1_plus vdd trial level=0 toggle=1 stored=1
xsetup_rising_fall_q0_minus clock_rise t_setup_rising_fall_minus q_setup_rising_fall_q0_minus vdd trial level=0 toggle=1 stored=0
xsetup_rising_fall_q1_minus clock_rise t_setup_rising_fall_minus q_setup_rising_fall_q1_minus vdd trial level=0 toggle=1 stored=1

xt_setup_falling_fall_plus t_setup_falling_fall_plus step at={edge - setup_falling_fall - plus} ramp={data_ramp} from=1 to=0
xt_setup_falling_fall_minus t_setup_falling_fall_minus step at={edge - setup_falling_fall + minus} ramp={data_ramp} from=1 to=0
xsetup_falling_fall_q0_plus clock_fall t_setup_falling_fall_plus q_setup_falling_fall_q0_plus vdd trial level=1 toggle=1 stored=0
xsetup_falling_fall_q1_plus clock_fall t_setup_falling_fall_plus q_setup_falling_fall_q1_plus vdd trial level=1 toggle=1 stored=1
xsetup_falling_fall_q0_minus clock_fall t_setup_falling_fall_minus q_setup_falling_fall_q0_minus vdd trial level=1 toggle=1 stored=0
xsetup_falling_fall_q1_minus clock_fall t_setup_falling_fall_minus q_setup_falling_fall_q1_minus vdd trial level=1 toggle=1 stored=1

* hold, T falling after the edge, so Q toggles
xt_hold_rising_fall_plus t_hold_rising_fall_plus step at={edge + hold_rising_fall + plus} ramp={data_ramp} from=1 to=0
xt_hold_rising_fall_minus t_hold_rising_fall_minus step at={edge + hold_rising_fall - minus} ramp={data_ramp} from=1 to=0
xhold_rising_fall_q0_plus clock_rise t_hold_rising_fall_plus q_hold_rising_fall_q0_plus vdd trial level=0 toggle=1 stored=0
xhold_rising_fall_q1_plus clock_rise t_hold_rising_fall_plus q_hold_rising_fall_q1_plus vdd trial level=0 toggle=1 stored=1
xhold_rising_fall_q0_minus clock_rise t_hold_rising_fall_minus q_hold_rising_fall_q0_minus vdd trial level=0 toggle=1 stored=0
xhold_rising_fall_q1_minus clock_rise t_hold_rising_fall_minus q_hold_rising_fall_q1_minus vdd trial level=0 toggle=1 stored=1

xt_hold_falling_fall_plus t_hold_falling_fall_plus step at={edge + hold_falling_fall + plus} ramp={data_ramp} from=1 to=0
xt_hold_falling_fall_minus t_hold_falling_fall_minus step at={edge + hold_falling_fall - minus} ramp={data_ramp} from=1 to=0
xhold_falling_fall_q0_plus clock_fall t_hold_falling_fall_plus q_hold_falling_fall_q0_plus vdd trial level=1 toggle=1 stored=0
xhold_falling_fall_q1_plus clock_fall t_hold_falling_fall_plus q_hold_falling_fall_q1_plus vdd trial level=1 toggle=1 stored=1
xhold_falling_fall_q0_minus clock_fall t_hold_falling_fall_minus q_hold_falling_fall_q0_minus vdd trial level=1 toggle=1 stored=0
xhold_falling_fall_q1_minus clock_fall t_hold_falling_fall_minus q_hold_falling_fall_q1_minus vdd trial level=1 toggle=1 stored=1

* hold, T rising after the edge, so Q keeps its state
xt_hold_rising_rise_plus t_hold_rising_rise_plus step at={edge + hold_rising_rise + plus} ramp={data_ramp} from=0 to=1
xt_hold_rising_rise_minus t_hold_rising_rise_minus step at={edge + hold_rising_rise - minus} ramp={data_ramp} from=0 to=1
xhold_rising_rise_q0_plus clock_rise t_hold_rising_rise_plus q_hold_rising_rise_q0_plus vdd trial level=0 toggle=0 stored=0
xhold_rising_rise_q1_plus clock_rise t_hold_rising_rise_plus q_hold_rising_rise_q1_plus vdd trial level=0 toggle=0 stored=1
xhold_rising_rise_q0_minus clock_rise t_hold_rising_rise_minus q_hold_rising_rise_q0_minus vdd trial level=0 toggle=0 stored=0
xhold_rising_rise_q1_minus clock_rise t_hold_rising_rise_minus q_hold_rising_rise_q1_minus vdd trial level=0 toggle=0 stored=1

xt_hold_falling_rise_plus t_hold_falling_rise_plus step at={edge + hold_falling_rise + plus} ramp={data_ramp} from=0 to=1
xt_hold_falling_rise_minus t_hold_falling_rise_minus step at={edge + hold_falling_rise - minus} ramp={data_ramp} from=0 to=1
xhold_falling_rise_q0_plus clock_fall t_hold_falling_rise_plus q_hold_falling_rise_q0_plus vdd trial level=1 toggle=0 stored=0
xhold_falling_rise_q1_plus clock_fall t_hold_falling_rise_plus q_hold_falling_rise_q1_plus vdd trial level=1 toggle=0 stored=1
xhold_falling_rise_q0_minus clock_fall t_hold_falling_rise_minus q_hold_falling_rise_q0_minus vdd trial level=1 toggle=0 stored=0
xhold_falling_rise_q1_minus clock_fall t_hold_falling_rise_minus q_hold_falling_rise_q1_minus vdd trial level=1 toggle=0 stored=1

.control
tran 10p 11.6n
let supply = v(vdd)[0]
let half = supply / 2

* reference delays
foreach name early_rising_q0 early_falling_q0 high_rising_q0 high_falling_q0
  meas tran ref_$name trig at=$&edge targ v(q_ref_$name) val=$&half rise=1
end
foreach name early_rising_q1 early_falling_q1 high_rising_q1 high_falling_q1
  meas tran ref_$name trig at=$&edge targ v(q_ref_$name) val=$&half fall=1
end

* A toggle must put Q past 50 % of the new value from edge + 1.1 ref to the end, and within 10 % of it at the end.
* The value at the deadline is taken on its own, because min and max start at the first time point after it.
let deadline = edge + 1.1 * ref_early_rising_q0
foreach name setup_rising_rise_q0_plus setup_rising_rise_q0_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_early_falling_q0
foreach name setup_falling_rise_q0_plus setup_falling_rise_q0_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_high_rising_q0
foreach name hold_rising_fall_q0_plus hold_rising_fall_q0_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_high_falling_q0
foreach name hold_falling_fall_q0_plus hold_falling_fall_q0_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran least_$name min v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name gt half) and (least_$name gt half) and (last_$name gt 0.9 * supply)
end
let deadline = edge + 1.1 * ref_early_rising_q1
foreach name setup_rising_rise_q1_plus setup_rising_rise_q1_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_early_falling_q1
foreach name setup_falling_rise_q1_plus setup_falling_rise_q1_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_high_rising_q1
foreach name hold_rising_fall_q1_plus hold_rising_fall_q1_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end
let deadline = edge + 1.1 * ref_high_falling_q1
foreach name hold_falling_fall_q1_plus hold_falling_fall_q1_minus
  meas tran due_$name find v(q_$name) at=$&deadline
  meas tran most_$name max v(q_$name) from=$&deadline to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (due_$name lt half) and (most_$name lt half) and (last_$name lt 0.1 * supply)
end

* A kept state must leave Q on its side of 50 % from the edge to the end, and within 10 % of its rail at the end.
foreach name setup_rising_fall_q0_plus setup_rising_fall_q0_minus setup_falling_fall_q0_plus setup_falling_fall_q0_minus hold_rising_rise_q0_plus hold_rising_rise_q0_minus hold_falling_rise_q0_plus hold_falling_rise_q0_minus
  meas tran most_$name max v(q_$name) from=$&edge to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (most_$name lt half) and (last_$name lt 0.1 * supply)
end
foreach name setup_rising_fall_q1_plus setup_rising_fall_q1_minus setup_falling_fall_q1_plus setup_falling_fall_q1_minus hold_rising_rise_q1_plus hold_rising_rise_q1_minus hold_falling_rise_q1_plus hold_falling_rise_q1_minus
  meas tran least_$name min v(q_$name) from=$&edge to=$&finish
  meas tran last_$name find v(q_$name) at=$&finish
  let pass_$name = (least_$name gt half) and (last_$name gt 0.9 * supply)
end

* every trial, for the log
foreach name setup_rising_rise setup_rising_fall setup_falling_rise setup_falling_fall hold_rising_rise hold_rising_fall hold_falling_rise hold_falling_fall
  foreach sign plus minus
    let q0 = pass_{$name}_q0_{$sign}
    let q1 = pass_{$name}_q1_{$sign}
    echo trial: $name $sign storing 0 passes $&q0 and storing 1 passes $&q1
  end
end

* misses; the value is the worst over the stored states, so at minus 5 ps only the worst state must fail
let misses = 0
foreach name setup_rising_rise setup_rising_fall setup_falling_rise setup_falling_fall hold_rising_rise hold_rising_fall hold_falling_rise hold_falling_fall
  let failed = 1 - (pass_{$name}_q0_plus and pass_{$name}_q1_plus)
  let passed = pass_{$name}_q0_minus and pass_{$name}_q1_minus
  foreach state 0 1
    let fails = 1 - pass_{$name}_q{$state}_plus
    if fails ne 0
      echo miss: $name fails at its value plus 2 ps storing $state
    end
  end
  if passed ne 0
    echo miss: $name passes at its value minus 5 ps storing 0 and storing 1
  end
  let misses = misses + failed + passed
end
echo crosscheck_misses = $&misses
.endc
.end
