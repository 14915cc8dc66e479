comparator: StrongARM decision time at 10 mV overdrive, both signs, both threshold pairs

.include circuits/strongarm.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clocksource clk 100

* THRESHOLDS
* Thresholds and inputs see the same 100 ohm, so their kickback cancels. The ladder taps with their
* decoupling are covered by the subadc bench.
vrefhigh refhighsource 0 1.0
vreflow reflowsource 0 0.8
rrefhigh refhighsource refhigh 100
rreflow reflowsource reflow 100

* INPUTS
* One step per cycle, changed while clk is low: -50 mV to set a known state, then +10, -10, +10 mV
* of overdrive against each comparator's own threshold.
vinp inpsource 0 pwl(0 0.875 8n 0.875 8.1n 0.905 18n 0.905 18.1n 0.895 28n 0.895 28.1n 0.905)
vinm inmsource 0 pwl(0 0.925 8n 0.925 8.1n 0.895 18n 0.895 18.1n 0.905 28n 0.905 28.1n 0.895)
rinp inpsource inp 100
rinm inmsource inm 100

* COMPARATORS
* xhigh decides vin against +0.2 V and xlow against -0.2 V. The inputs are offset by the threshold
* through series sources so that both see the same overdrive.
vshifthighp inphigh inp 0.1
vshifthighm inm inmhigh 0.1
vshiftlowp inp inplow 0.1
vshiftlowm inmlow inm 0.1
xhigh vdd 0 inphigh inmhigh refhigh reflow clk qhigh qbhigh strongarm
xlow vdd 0 inplow inmlow reflow refhigh clk qlow qblow strongarm

* LOADS
cqhigh qhigh 0 5f
cqbhigh qbhigh 0 5f
cqlow qlow 0 5f
cqblow qblow 0 5f

.control
set num_threads=1
tran 5p 40n

let half = v(vdd)[0]/2

* DECISION TIMES
* Sentinels stay in place if a measure fails, so a missing edge reads as 99 ns.
let rise_high = 99n
let fall_high = 99n
let rise_low = 99n
let fall_low = 99n
meas tran rise_high trig v(clk) val=$&half rise=1 td=11n targ v(qhigh) val=$&half rise=1 td=11n
meas tran fall_high trig v(clk) val=$&half rise=1 td=21n targ v(qhigh) val=$&half fall=1 td=21n
meas tran rise_low trig v(clk) val=$&half rise=1 td=11n targ v(qlow) val=$&half rise=1 td=11n
meas tran fall_low trig v(clk) val=$&half rise=1 td=21n targ v(qlow) val=$&half fall=1 td=21n
let t_decide = rise_high
if fall_high > t_decide
  let t_decide = fall_high
end
if rise_low > t_decide
  let t_decide = rise_low
end
if fall_low > t_decide
  let t_decide = fall_low
end
let t_decide = 1e9*t_decide

* DECISIONS AT THE END OF EACH EVALUATION
meas tran high1 find v(qhigh) at=6.5n
meas tran high2 find v(qhigh) at=16.5n
meas tran high3 find v(qhigh) at=26.5n
meas tran high4 find v(qhigh) at=36.5n
meas tran low1 find v(qlow) at=6.5n
meas tran low2 find v(qlow) at=16.5n
meas tran low3 find v(qlow) at=26.5n
meas tran low4 find v(qlow) at=36.5n
let wrong = (high1 gt half) + (high2 lt half) + (high3 gt half) + (high4 lt half)
let wrong = wrong + (low1 gt half) + (low2 lt half) + (low3 gt half) + (low4 lt half)

* SUPPLY CURRENT
meas tran supply avg i(vdd) from=2n to=22n
let energy_fj = -1e15*supply*v(vdd)[0]*10n/2

let rise_high_ns = 1e9*rise_high
let fall_high_ns = 1e9*fall_high
let rise_low_ns = 1e9*rise_low
let fall_low_ns = 1e9*fall_low
echo "t_decide_ns = $&t_decide"
echo "t_rise_high_ns = $&rise_high_ns"
echo "t_fall_high_ns = $&fall_high_ns"
echo "t_rise_low_ns = $&rise_low_ns"
echo "t_fall_low_ns = $&fall_low_ns"
echo "wrong_decisions = $&wrong"
echo "energy_per_decision_fj = $&energy_fj"
.endc
.end
