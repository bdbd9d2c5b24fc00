* toggle bit highest clock rate with T held high
* ducat_dettog_1 passes at a clock period when Q, low after reset, stands within 10 % of the rail
* that it toggles to at the 50 % point of the next clock edge, for each of the first 11 edges
* (10 after the first), so that it has crossed 50 % after every edge. Two bits run at once, one
* whose first edge rises and one whose first edge falls, so that Q rises and falls on each clock
* edge, and both must pass. The period is bisected 12 times between 0.33 ns, which must fail,
* and 4 ns, which must pass, and the highest clock rate that passed is printed. The clock has
* 96.6 ps edges (20 % to 80 %), Q carries 23.4 fF, the load at which the Liberty delays are
* quoted, and CO drives the T pin of a further bit, as in the counter chain, whose clock is
* held low.
.param period=4n
xdut CLK T RB Q CO VDD VSS ducat_dettog_1
cq Q 0 23.4f
xnext VSS CO RB NQ NCO VDD VSS ducat_dettog_1
cnq NQ 0 1f
cnco NCO 0 1f
xdut_falling CLK_B T RB Q_B CO_B VDD VSS ducat_dettog_1
cq_b Q_B 0 23.4f
xnext_falling VSS CO_B RB NQ_B NCO_B VDD VSS ducat_dettog_1
cnq_b NQ_B 0 1f
cnco_b NCO_B 0 1f
vdd VDD 0 {vdd}
vss VSS 0 0

* reset released before the first edge at 1.0805 ns, T high throughout
vrb RB 0 pwl(0 0 0.5n 0 0.6n {vdd})
vt T 0 {vdd}
vclk CLK 0 pulse(0 {vdd} 1n 161p 161p {period / 2 - 161p} {period})
vclk_b CLK_B 0 pulse({vdd} 0 1n 161p 161p {period / 2 - 161p} {period})

.control
let edges = 11
let steps = 12
let fails = 0.33e-9
let passes = 4e-9
let good = 0

* Comparisons are written as lt and gt, because < and > redirect in ngspice's control language, and the verdict of
* each trial is kept in the const plot, which outlives the trial's transient.
let trial = 0
while trial lt steps + 2
  if trial eq 0
    let period = passes
  else
    if trial eq 1
      let period = fails
    else
      let period = (fails + passes) / 2
    end
  end
  alterparam period = $&period
  reset
  let first = 1e-9 + 80.5e-12
  let stop = first + edges * period / 2 + 10e-12
  tran 5p $&stop
  let supply = v(VDD)[0]

  * Each sample starts at the failing rail, so that a failed measure cannot pass the trial, and is not printed, so
  * that the bench reports its two figures alone.
  let before = supply
  meas tran before find v(Q) at=$&first > /dev/null
  let before_b = supply
  meas tran before_b find v(Q_B) at=$&first > /dev/null
  let const.good = (before lt 0.1 * supply) & (before_b lt 0.1 * supply)
  let expected = 1
  let k = 1
  while k le edges
    let sample = first + k * period / 2
    let level = (1 - expected) * supply
    meas tran level find v(Q) at=$&sample > /dev/null
    let level_b = (1 - expected) * supply
    meas tran level_b find v(Q_B) at=$&sample > /dev/null
    if expected eq 1
      if (level lt 0.9 * supply) | (level_b lt 0.9 * supply)
        let const.good = 0
      end
    else
      if (level gt 0.1 * supply) | (level_b gt 0.1 * supply)
        let const.good = 0
      end
    end
    let expected = 1 - expected
    let k = k + 1
  end
  setplot const
  destroy all

  if trial eq 0
    if good eq 0
      echo toggle-rate bench: Q misses an edge at the 4 ns end of the bracket
      quit 1
    end
  else
    if trial eq 1
      if good eq 1
        echo toggle-rate bench: Q keeps toggling at the 0.33 ns end of the bracket
        quit 1
      end
    else
      if good eq 1
        let passes = period
      else
        let fails = period
      end
    end
  end
  let trial = trial + 1
end

let max_clock_mhz = 1e-6 / passes
let max_count_rate_mhz = 2 * max_clock_mhz
echo max_clock_mhz = $&max_clock_mhz
echo max_count_rate_mhz = $&max_count_rate_mhz
.endc
.end
