ronresidue input-referred offset at zero input, before and after the trim search
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice
.include circuits/stage.spice

.param period=40n
.param t0=10n
* run time at tt (signoff sim, 2 samples at once, 2026-12-25): 158 s a sample for 1750 ns, 3.6 s a 40 ns cycle

.include benches/stage_env.inc

* CONTROL HAND-OVER
* for the first four cycles the controls are held at zero trim (mid code, rounding unit on, cal
* low) through 500 ohm, and the logic is held in reset; then the bench lets go and the logic
* drives through 500 ohm. d_cosim cannot be restarted within a run, so both parts share one run.
.param thand={4*period}
.param gon=2m
.param goff=1p
.include benches/trim_logic.inc
blround logic_round round i={(v(logic_round)-v(round))*(time > thand ? gon : goff)}
blhold logic_hold hold i={(v(logic_hold)-v(hold))*(time > thand ? gon : goff)}
blcal logic_cal cal i={(v(logic_cal)-v(cal))*(time > thand ? gon : goff)}
bltrim4 logic_trim4 trim4 i={(v(logic_trim4)-v(trim4))*(time > thand ? gon : goff)}
bltrim3 logic_trim3 trim3 i={(v(logic_trim3)-v(trim3))*(time > thand ? gon : goff)}
bltrim2 logic_trim2 trim2 i={(v(logic_trim2)-v(trim2))*(time > thand ? gon : goff)}
bltrim1 logic_trim1 trim1 i={(v(logic_trim1)-v(trim1))*(time > thand ? gon : goff)}
bltrim0 logic_trim0 trim0 i={(v(logic_trim0)-v(trim0))*(time > thand ? gon : goff)}
bfround round 0 i={(v(round)-vdd)*(time > thand ? goff : gon)}
bfhold hold 0 i={v(hold)*(time > thand ? goff : gon)}
bfcal cal 0 i={v(cal)*(time > thand ? goff : gon)}
bftrim4 trim4 0 i={(v(trim4)-vdd)*(time > thand ? goff : gon)}
bftrim3 trim3 0 i={v(trim3)*(time > thand ? goff : gon)}
bftrim2 trim2 0 i={v(trim2)*(time > thand ? goff : gon)}
bftrim1 trim1 0 i={v(trim1)*(time > thand ? goff : gon)}
bftrim0 trim0 0 i={v(trim0)*(time > thand ? goff : gon)}

* RESET AND INPUT
vrst rsts 0 pwl(0 0 {thand} 0 {thand+0.1n} {vdd})
rrst rsts rst_n 100
vinp vinps 0 0.9
vinm vinms 0 0.9

.save v(xdut.cmfb) v(voutp) v(voutm) v(phi2e) v(phi1) v(done) v(rst_n) v(dhi) v(dlo) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.topp) v(xdut.topm) v(xdut.vcmi)

.control
set num_threads=1
tran 20p 1750n 0 100p
let vod = v(voutp)-v(voutm)
meas tran raw_residue find vod at=148.5n
let offset_raw_mv = abs(raw_residue)/2*1e3
let vocm = (v(voutp)+v(voutm))/2
let vicm = (v(xdut.topp)+v(xdut.topm))/2
let vcmi = v(xdut.vcmi)
wrdata offset.dat vod v(phi2e) v(phi1) v(done) v(rst_n) v(dhi) v(dlo) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) vocm vicm vcmi
echo "offset_raw_mv = $&offset_raw_mv"
.endc
.end
