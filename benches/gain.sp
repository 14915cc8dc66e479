ronresidue static closed-loop gain across the whole output range
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice
.include circuits/stage.spice

* 25 MS/s, each level is settled by the end of its 18.5 ns phi2
.param period=40n
.param t0=10n
.param step=40n

.include benches/stage_env.inc

* INPUT
* three levels in each decision region, so every slope stays inside one DAC level and the
* outputs reach both ends of +-0.8 V
vinp vinps 0 pwl(0 0.51 {1*step-15n} 0.51 {1*step-14.9n} 0.65 {2*step-15n} 0.65 {2*step-14.9n} 0.775
+ {3*step-15n} 0.775 {3*step-14.9n} 0.815 {4*step-15n} 0.815 {4*step-14.9n} 0.9 {5*step-15n} 0.9
+ {5*step-14.9n} 0.985 {6*step-15n} 0.985 {6*step-14.9n} 1.025 {7*step-15n} 1.025 {7*step-14.9n} 1.15
+ {8*step-15n} 1.15 {8*step-14.9n} 1.29)
vinm vinms 0 pwl(0 1.29 {1*step-15n} 1.29 {1*step-14.9n} 1.15 {2*step-15n} 1.15 {2*step-14.9n} 1.025
+ {3*step-15n} 1.025 {3*step-14.9n} 0.985 {4*step-15n} 0.985 {4*step-14.9n} 0.9 {5*step-15n} 0.9
+ {5*step-14.9n} 0.815 {6*step-15n} 0.815 {6*step-14.9n} 0.775 {7*step-15n} 0.775 {7*step-14.9n} 0.65
+ {8*step-15n} 0.65 {8*step-14.9n} 0.51)

* TRIM AT ZERO
vcal cal 0 0
vhold hold 0 0
vround round 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

.save v(xdut.cmfb) v(voutp) v(voutm) v(phi2) v(vinp) v(vinm) v(vrefp) v(vrefn) v(dhi) v(dlo) v(xdut.topp) v(xdut.topm) v(xdut.vcmi)

.control
set num_threads=1
tran 20p 352n 0 100p
let vod = v(voutp)-v(voutm)
let vid = v(vinp)-v(vinm)
let vref = v(vrefp)-v(vrefn)
let vocm = (v(voutp)+v(voutm))/2
let vicm = (v(xdut.topp)+v(xdut.topm))/2
let vcmi = v(xdut.vcmi)
wrdata gain.dat vod v(phi2) vid vref v(dhi) v(dlo) vocm vicm vcmi
.endc
.end
