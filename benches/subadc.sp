subadc: codes near both thresholds, calibration decisions, ladder and supply current

.include circuits/tgate.spice
.include circuits/strongarm.spice
.include circuits/subadc.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refpsource 0 1.3
vrefn refnsource 0 0.5
rrefp refpsource vrefp 25
rrefn refnsource vrefn 25

* CLOCKS
* 100 ps edges through 100 ohm. phi1e is placed 10 ps late because its fall at 98.45 ns stalled
* the time step at tt (timestep too small on an idle node).
vphi1e phi1esource 0 pulse(0 {vdd} 0.46n 100p 100p 17.9n 40n)
vphi2 phi2source 0 pulse(0 {vdd} 20.45n 100p 100p 18.4n 40n)
vcal calsource 0 pwl(0 0 322n 0 322.1n {vdd})
rphi1e phi1esource phi1e 100
rphi2 phi2source phi2 100
rcal calsource cal 100

* INPUT
* One level per cycle, changed 2 ns into the cycle. Differential input in cycles 0 to 7 is -300,
* -215, -185, 0, +185, +215, +300 and -215 mV, so the tests sit 15 mV either side of both
* thresholds. Cycles 8 to 10 run calibration with +300, -300 and -300 mV, which must give d = 0.
vinp vinpsource 0 pwl(0 0.75 42n 0.75 42.1n 0.7925 82n 0.7925 82.1n 0.8075 122n 0.8075 122.1n 0.9
+ 162n 0.9 162.1n 0.9925 202n 0.9925 202.1n 1.0075 242n 1.0075 242.1n 1.05 282n 1.05 282.1n 0.7925
+ 322n 0.7925 322.1n 1.05 362n 1.05 362.1n 0.75)
vinm vinmsource 0 pwl(0 1.05 42n 1.05 42.1n 1.0075 82n 1.0075 82.1n 0.9925 122n 0.9925 122.1n 0.9
+ 162n 0.9 162.1n 0.8075 202n 0.8075 202.1n 0.7925 242n 0.7925 242.1n 0.75 282n 0.75 282.1n 1.0075
+ 322n 1.0075 322.1n 0.75 362n 0.75 362.1n 1.05)
rinp vinpsource vinp 100
rinm vinmsource vinm 100

* OTA OUTPUTS
* +5, -5 and +5 mV in the calibration cycles 8 to 10
voutp outpsource 0 pwl(0 0.9025 362n 0.9025 362.1n 0.8975 402n 0.8975 402.1n 0.9025)
voutm outmsource 0 pwl(0 0.8975 362n 0.8975 362.1n 0.9025 402n 0.9025 402.1n 0.8975)
routp outpsource outp 100
routm outmsource outm 100

* SUB-ADC AND LOADS
xsubadc vdd 0 vinp vinm vrefp vrefn outp outm phi1e phi2 cal dhi dlo cmp subadc
cdhi dhi 0 20f
cdlo dlo 0 20f
ccmp cmp 0 5f

.control
set num_threads=1
save dhi dlo cmp phi2 vdd vdd#branch vrefp#branch
tran 0.5n 480n 0 20p

let half = v(vdd)[0]/2
let overlap = vecmax((v(dhi) gt half) * (v(dlo) gt half))

* CURRENTS
* Cycle 3 holds d = 0 and cycle 5 d = +1. The supply figure is the mean over both.
meas tran supply avg i(vdd) from=120n to=160n
meas tran supplyhigh avg i(vdd) from=200n to=240n
meas tran ladder avg i(vrefp) from=120n to=160n
let supply_ua = -0.5e6*(supply + supplyhigh)
let ladder_ua = -1e6*ladder
let power_uw = supply_ua*v(vdd)[0]
echo "both_high = $&overlap"
echo "ladder_ua = $&ladder_ua"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"

* CALIBRATION DECISION DELAY
* From the phi2 fall to cmp at half supply, for the falling decision of cycle 9 (-5 mV) and the
* rising one of cycle 10 (+5 mV). The logic samples cmp at the next phi1 rise, 1.5 ns after the
* phi2 fall, and the trim logic's flow takes its cmp input delay from the worse edge.
meas tran cmpfall trig v(phi2) val=$&half fall=1 td=395n targ v(cmp) val=$&half fall=1 td=395n
meas tran cmprise trig v(phi2) val=$&half fall=1 td=435n targ v(cmp) val=$&half rise=1 td=435n
let cmp_fall_ns = 1e9*cmpfall
let cmp_rise_ns = 1e9*cmprise
let cmp_delay_ns = cmp_fall_ns
if cmp_rise_ns > cmp_fall_ns
  let cmp_delay_ns = cmp_rise_ns
end
echo "cmp_fall_ns = $&cmp_fall_ns"
echo "cmp_rise_ns = $&cmp_rise_ns"
echo "cmp_delay_ns = $&cmp_delay_ns"

* CODE AND CALIBRATION CHECKS
* After linearize the time step is 0.5 ns, so index 80 k + 41 is 20.5 ns into cycle k (2 ns after
* the strobe) and 80 k + 78 is 39.0 ns (end of phi2). cmp is checked 1.5 ns after each phi2 fall
* and again 0.5 ns before the next one.
linearize dhi dlo cmp vdd
let half = v(vdd)[0]/2
compose highexpected values 0 0 0 0 0 1 1 0 0 0 0
compose lowexpected values 1 1 0 0 0 0 0 1 0 0 0
compose cmpexpected values 1 0 1
let wrong = 0
let k = 0
while k < 11
  let early = 80*k + 41
  let late = 80*k + 78
  let wrong = wrong + ((v(dhi)[early] gt half) ne highexpected[k]) + ((v(dhi)[late] gt half) ne highexpected[k])
  let wrong = wrong + ((v(dlo)[early] gt half) ne lowexpected[k]) + ((v(dlo)[late] gt half) ne lowexpected[k])
  let k = k + 1
end
let k = 0
while k < 3
  let early = 80*(k + 8) + 81
  let late = 80*(k + 8) + 157
  let wrong = wrong + ((v(cmp)[early] gt half) ne cmpexpected[k]) + ((v(cmp)[late] gt half) ne cmpexpected[k])
  let k = k + 1
end

echo "wrong_codes = $&wrong"
.endc
.end
