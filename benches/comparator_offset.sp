comparator_offset: input-referred offset of one StrongARM at the +0.2 V threshold, binary search over clocked decisions

.include circuits/strongarm.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clocksource clk 100

* THRESHOLDS
vrefhigh refhighsource 0 1.0
vreflow reflowsource 0 0.8
rrefhigh refhighsource refhigh 100
rreflow reflowsource reflow 100

* SEARCH
* search is the differential input less 0.2 V. While clk is low after decision n (n = 0 to 11), it
* moves 64 mV/2^n toward the trip point, up if q is low and down if q is high. It can reach +-128 mV
* and ends within 0.031 mV of the trip point.
vwindow window 0 pulse(0 1 7.5n 100p 100p 1.9n 10n)
csearch search 0 1p
rsearch search 0 1e15
bsearch 0 search i=1p*32e6*v(window)*pow(2, -floor(time/10n))*(1 - 2*v(q)/v(vdd))

* INPUTS
binp inpsource 0 v=1.0 + v(search)/2
binm inmsource 0 v=0.8 - v(search)/2
rinp inpsource inp 100
rinm inmsource inm 100

* COMPARATOR AND LOADS
xdut vdd 0 inp inm refhigh reflow clk q qb strongarm
cq q 0 5f
cqb qb 0 5f

.save v(search) v(q) v(window) v(vdd)

.control
set num_threads=1
* A 50 ps maximum step moved the result by 0.125 mV, 10 ps agrees with 2 ps.
tran 5p 120n 0 10p

* DECISIONS AT THE RAILS
let swing = abs(1 - 2*v(q)/v(vdd)[0])
let weakest = minimum(swing + (v(window) lt 0.5))
if weakest lt 0.8
  echo "error: a decision reached only $&weakest of its half swing while search moved"
  quit 1
end

* TRIP POINT
meas tran trip find v(search) at=120n
let offset_mv = 1e3*trip
if abs(offset_mv) gt 120
  echo "error: search ran into its end at $&offset_mv mV"
  quit 1
end
echo "offset_mv = $&offset_mv"
.endc
.end
