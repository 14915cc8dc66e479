ronresidue whole stage at 25 MS/s: reset, trim search through d_cosim, then conversions
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice
.include circuits/stage.spice

.param period=40n
.param t0=10n
* conversions start once the search has finished (reset 2 cycles, search 34, margin 2)
.param tconv={38*period}
* run time at tt (signoff sim, 2026-12-25): 140 s for 1950 ns, 2.9 s a 40 ns cycle

.include benches/stage_env.inc
.include benches/trim_logic.inc

* CORNER RATIO ERROR
* the stage runs with the corner's Cs/Cf error, so this must follow stage_env.inc: the last .param wins
.param stage_cratio={cratio}

* LOGIC OUTPUT DRIVERS
* a standard cell's output resistance into each control pin
rdrv_round logic_round round 500
rdrv_hold logic_hold hold 500
rdrv_cal logic_cal cal 500
rdrv_trim4 logic_trim4 trim4 500
rdrv_trim3 logic_trim3 trim3 500
rdrv_trim2 logic_trim2 trim2 500
rdrv_trim1 logic_trim1 trim1 500
rdrv_trim0 logic_trim0 trim0 500

* RESET
* released 9.5 ns after a phi1 rise, clear of the logic's clock edge as the flow's constraints assume
vrst rsts 0 pwl(0 0 {2*period-t0+10n} 0 {2*period-t0+10.1n} {vdd})
rrst rsts rst_n 100

* INPUT
* shorted (zero) through the search, then eleven levels: both ends, both thresholds and d = 0
vinp vinps 0 pwl(0 0.9 {tconv-15n} 0.9 {tconv-14.9n} 0.51 {tconv+1*period-15n} 0.51
+ {tconv+1*period-14.9n} 0.65 {tconv+2*period-15n} 0.65 {tconv+2*period-14.9n} 0.795
+ {tconv+3*period-15n} 0.795 {tconv+3*period-14.9n} 0.805 {tconv+4*period-15n} 0.805
+ {tconv+4*period-14.9n} 0.85 {tconv+5*period-15n} 0.85 {tconv+5*period-14.9n} 0.9
+ {tconv+6*period-15n} 0.9 {tconv+6*period-14.9n} 0.95 {tconv+7*period-15n} 0.95
+ {tconv+7*period-14.9n} 0.995 {tconv+8*period-15n} 0.995 {tconv+8*period-14.9n} 1.005
+ {tconv+9*period-15n} 1.005 {tconv+9*period-14.9n} 1.15 {tconv+10*period-15n} 1.15
+ {tconv+10*period-14.9n} 1.29)
vinm vinms 0 pwl(0 0.9 {tconv-15n} 0.9 {tconv-14.9n} 1.29 {tconv+1*period-15n} 1.29
+ {tconv+1*period-14.9n} 1.15 {tconv+2*period-15n} 1.15 {tconv+2*period-14.9n} 1.005
+ {tconv+3*period-15n} 1.005 {tconv+3*period-14.9n} 0.995 {tconv+4*period-15n} 0.995
+ {tconv+4*period-14.9n} 0.95 {tconv+5*period-15n} 0.95 {tconv+5*period-14.9n} 0.9
+ {tconv+6*period-15n} 0.9 {tconv+6*period-14.9n} 0.85 {tconv+7*period-15n} 0.85
+ {tconv+7*period-14.9n} 0.805 {tconv+8*period-15n} 0.805 {tconv+8*period-14.9n} 0.795
+ {tconv+9*period-15n} 0.795 {tconv+9*period-14.9n} 0.65 {tconv+10*period-15n} 0.65
+ {tconv+10*period-14.9n} 0.51)

.save v(xdut.cmfb) v(voutp) v(voutm) v(phi2) v(phi2e) v(vinp) v(vinm) v(vrefp) v(vrefn) v(dhi) v(dlo)
+ v(done) v(rst_n) v(phi1) v(xdut.topp) v(xdut.topm) v(xdut.vcmi) i(vdd) v(vdd)

.control
set num_threads=1
tran 20p 1950n 0 100p
let vod = v(voutp)-v(voutm)
let vid = v(vinp)-v(vinm)
let vref = v(vrefp)-v(vrefn)
let vocm = (v(voutp)+v(voutm))/2
let vicm = (v(xdut.topp)+v(xdut.topm))/2
let vcmi = v(xdut.vcmi)
let supply = -i(vdd)
wrdata function.dat vod v(phi2) v(phi2e) vid vref v(dhi) v(dlo) v(done) v(rst_n) v(phi1) vocm vicm vcmi supply v(vdd)
.endc
.end
