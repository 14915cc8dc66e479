ronresidue pz bench, output and summing-node loads of the stage in phi2 without the OTA
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 10meg
vrefp vrefpsrc 0 1.3
rrefp vrefpsrc vrefp 25
vrefn vrefnsrc 0 0.5
rrefn vrefnsrc vrefn 25
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 25
vinp vinps 0 0.9
rinp vinps vinp 50
vinm vinms 0 0.9
rinm vinms vinm 50

* CLOCKS HELD IN PHI2
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1e phi1e 0 0
vphi1eb phi1eb 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vcal cal 0 0
vhold hold 0 0
vdhi dhi 0 0
vdlo dlo 0 0

* STAGE WITHOUT THE OTA
* the network and wire loads of the loop bench, with the outputs and summing nodes held
xbias vdd 0 iref vbn vcn vcp vbp vbtrim vcmi bias
xcmfb vdd 0 voutp voutm vcm vbn vcp cmfbout phi1 phi1b phi2 phi2b cmfb
xmdac vdd 0 vinp vinm vrefp vrefn vcm vcmi topp topm voutp voutm phi1 phi1b phi1e phi1eb phi2 phi2b
+ dhi dlo cal hold mdac
xsubadc vdd 0 vinp vinm vrefp vrefn voutp voutm phi1e phi2 cal sdhi sdlo cmp subadc
cwvoutp voutp 0 15f
cwvoutm voutm 0 15f
cwtopp topp 0 4f
cwtopm topm 0 4f
cwcmfb cmfbout 0 5f
ecms ncms 0 value={(v(voutp) + v(voutm))/2}
rcms ncms xcmfb.sense 1g

* NEXT STAGE IN ITS SAMPLING PHASE
vcmil vcmils 0 0.83
rcmil vcmils vcmil 100
vzero zero 0 0
xload vdd 0 voutp voutm vrefp vrefn vcm vcmil ltopp ltopm loutp loutm phi2 phi2b phi2 phi2b
+ phi1 phi1b zero zero zero zero mdac
rltp ltopp vcmil 1g
rltm ltopm vcmil 1g
rlop loutp vcm 200
rlom loutm vcm 200

* ARRAY ALONE
* the capacitor array that the pz deck builds, under the same drive
xarrp atopm aoutp pzarray
xarrm atopp aoutm pzarray

* NEXT STAGE ALONE
* a second copy of the next stage, driven at its input under the same drive as the outputs
vcmin vcmins 0 0.83
rcmin vcmins vcmin 100
xnext vdd 0 noutp noutm vrefp vrefn vcm vcmin ntopp ntopm nloutp nloutm phi2 phi2b phi2 phi2b
+ phi1 phi1b zero zero zero zero mdac
rntp ntopp vcmin 1g
rntm ntopm vcmin 1g
rnop nloutp vcm 200
rnom nloutm vcm 200
vnop noutp 0 dc 0.9 ac 0
vnom noutm 0 dc 0.9 ac 0

* CF BOTTOM PLATES
* held in the last run only, through resistors that are then shorted, to read the feedback switch
vbfp nbfp 0 dc 0.9 ac 0
vbfm nbfm 0 dc 0.9 ac 0
rbfp nbfp xmdac.bfp 1t
rbfm nbfm xmdac.bfm 1t

* HELD NODES
* outputs at VCM and summing nodes at VCMI; the p-side array sits on topm and feeds back to voutp.
* Each pair is driven differentially in turn from 1 MHz to 3 GHz, where the switches' resistance
* shows
vop voutp 0 dc 0.9 ac 0
vom voutm 0 dc 0.9 ac 0
vtp topp 0 dc {op_vcmi} ac 0
vtm topm 0 dc {op_vcmi} ac 0
vaop aoutp 0 dc 0.9 ac 0
vaom aoutm 0 dc 0.9 ac 0
vatp atopp 0 dc {op_vcmi} ac 0
vatm atopm 0 dc {op_vcmi} ac 0

.control
set num_threads=1
set numdgt=12
alter vop acmag=0.5
alter vom acmag=-0.5
alter vaop acmag=0.5
alter vaom acmag=-0.5
alter vnop acmag=0.5
alter vnom acmag=-0.5
ac dec 10 1meg 3g
let y_out_stage = -i(vop)/0.5
let y_out_array = -i(vaop)/0.5
let y_sum_array = -i(vatm)/0.5
let y_sum_stage = -i(vtm)/0.5
let y_next = -i(vnop)/0.5
alter vop acmag=0
alter vom acmag=0
alter vaop acmag=0
alter vaom acmag=0
alter vnop acmag=0
alter vnom acmag=0
alter vtm acmag=0.5
alter vtp acmag=-0.5
alter vatm acmag=0.5
alter vatp acmag=-0.5
ac dec 10 1meg 3g
let y_in_stage = -i(vtm)/0.5
let y_in_array = -i(vatm)/0.5
alter vtm acmag=0
alter vtp acmag=0
alter vatm acmag=0
alter vatp acmag=0
alter rbfp 1m
alter rbfm 1m
alter vbfp acmag=0.5
alter vbfm acmag=-0.5
ac dec 10 1meg 3g
let y_bottom = -i(vbfp)/0.5
let y_out_bottom = -i(vop)/0.5
wrdata pz_load.dat ac1.y_out_stage ac1.y_out_array ac1.y_sum_stage ac1.y_sum_array ac1.y_next ac2.y_in_stage ac2.y_in_array y_bottom y_out_bottom
.endc
.end
