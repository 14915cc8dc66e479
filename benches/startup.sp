ronresidue power-up from 0 V to bias and common modes in their bands
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice
.include circuits/stage.spice

.param period=40n
.param tramp=100n

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref 20u
riref vdd iref 10meg
vrefp vrefpsrc 0 pwl(0 0 {tramp} 1.3)
rrefp vrefpsrc vrefp 25
vrefn vrefnsrc 0 pwl(0 0 {tramp} 0.5)
rrefn vrefnsrc vrefn 25
vcm vcmsrc 0 pwl(0 0 {tramp} 0.9)
rvcm vcmsrc vcm 25

* CLOCKS
* full-swing clocks scaled by the rising supply, so no pin is driven above vdd
vphi1r phi1r 0 pulse(0 1 0.5n 100p 100p 18.4n {period})
vphi1er phi1er 0 pulse(0 1 0.5n 100p 100p 17.9n {period})
vphi2r phi2r 0 pulse(0 1 20.5n 100p 100p 18.4n {period})
vphi2er phi2er 0 pulse(0 1 20.5n 100p 100p 17.9n {period})
bphi1 phi1s 0 v={v(vdd)*v(phi1r)}
bphi1b phi1bs 0 v={v(vdd)*(1-v(phi1r))}
bphi1e phi1es 0 v={v(vdd)*v(phi1er)}
bphi1eb phi1ebs 0 v={v(vdd)*(1-v(phi1er))}
bphi2 phi2s 0 v={v(vdd)*v(phi2r)}
bphi2b phi2bs 0 v={v(vdd)*(1-v(phi2r))}
bphi2e phi2es 0 v={v(vdd)*v(phi2er)}
bphi2eb phi2ebs 0 v={v(vdd)*(1-v(phi2er))}
rphi1 phi1s phi1 100
rphi1b phi1bs phi1b 100
rphi1e phi1es phi1e 100
rphi1eb phi1ebs phi1eb 100
rphi2 phi2s phi2 100
rphi2b phi2bs phi2b 100
rphi2e phi2es phi2e 100
rphi2eb phi2ebs phi2eb 100

* STAGE, ZERO INPUT, TRIM AT ZERO
vinp vinps 0 pwl(0 0 {tramp} 0.9)
vinm vinms 0 pwl(0 0 {tramp} 0.9)
rinp vinps vinp 50
rinm vinms vinm 50
bround round 0 v={v(vdd)}
btrim4 trim4 0 v={v(vdd)}
vcal cal 0 0
vhold hold 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
xdut vdd 0 vinp vinm voutp voutm vrefp vrefn vcm iref phi1 phi1b phi1e phi1eb phi2 phi2b
+ cal hold round trim0 trim1 trim2 trim3 trim4 dhi dlo cmp stage

* NEXT STAGE
bcmil vcmils 0 v={0.83*v(vdd)/vdd}
rcmil vcmils vcmil 100
vzero zero 0 0
xload vdd 0 voutp voutm vrefp vrefn vcm vcmil ltopp ltopm loutp loutm phi2 phi2b phi2e phi2eb
+ phi1 phi1b ldhi ldlo zero zero mdac
rltp ltopp vcmil 1g
rltm ltopm vcmil 1g
rlop loutp vcm 200
rlom loutm vcm 200
xlsub vdd 0 voutp voutm vrefp vrefn loutp loutm phi2e phi1 zero ldhi ldlo lcmp subadc

.save v(vdd) v(voutp) v(voutm) v(phi2) v(xdut.topp) v(xdut.topm) v(xdut.vcmi) v(xdut.vbn)
+ v(xdut.vcn) v(xdut.vcp) v(xdut.vbp) v(xdut.cmfb)

.control
set num_threads=1
tran 20p 1200n 0 100p uic
let vocm = (v(voutp)+v(voutm))/2
let vicm = (v(xdut.topp)+v(xdut.topm))/2
wrdata startup.dat v(vdd) v(phi2) vocm vicm v(xdut.vcmi) v(xdut.vbn) v(xdut.vcn) v(xdut.vcp) v(xdut.vbp) v(xdut.cmfb)
.endc
.end
