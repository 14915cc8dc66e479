ronresidue near-Nyquist record: reset, trim search through d_cosim, then a coherent 12.0 MHz sine
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice
.include circuits/stage.spice

.param period=40n
.param t0=10n
* conversions start once the search has finished (reset 2 cycles, search 34, margin 2)
.param tconv={38*period}
* 23 cycles in 48 conversions, 0.78 V peak differential
.param fin={23/(48*period)}
.param amplitude=0.39
* run time at tt (signoff sim, 2026-12-25): 501 s for 3520 ns, 5.7 s a 40 ns cycle

.include benches/stage_env.inc
.include benches/trim_logic.inc

* CORNER RATIO ERROR
* the stage runs with the corner's Cs/Cf error, so this must follow stage_env.inc: the last .param wins
.param stage_cratio={cratio}

* LOGIC OUTPUT DRIVERS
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
* zero through the search; the sine starts from zero phase in phi2, two conversions before the
* 48 of the record, and reaches the stage through the 50 ohm resistors of stage_env.inc
vinp vinps 0 sin(0.9 {amplitude} {fin} {tconv-15n} 0 0)
vinm vinms 0 sin(0.9 {-amplitude} {fin} {tconv-15n} 0 0)

.save v(xdut.cmfb) v(voutp) v(voutm) v(phi2) v(phi2e) v(vinp) v(vinm) v(vrefp) v(vrefn) v(dhi) v(dlo)
+ v(done) v(rst_n) v(phi1) v(phi1e) v(xdut.topp) v(xdut.topm) v(xdut.vcmi) v(vdd)

.control
set num_threads=1
* tconv and 50 cycles
tran 20p 3520n 0 100p
let vod = v(voutp)-v(voutm)
let vid = v(vinp)-v(vinm)
let vref = v(vrefp)-v(vrefn)
let vocm = (v(voutp)+v(voutm))/2
let vicm = (v(xdut.topp)+v(xdut.topm))/2
let vcmi = v(xdut.vcmi)
wrdata nyquist.dat vod v(phi2) v(phi2e) vid vref v(dhi) v(dlo) v(done) v(rst_n) v(phi1) v(phi1e) vocm vicm vcmi v(vdd)
.endc
.end
