ronresidue stage model: capacitances at the summing nodes in phi2 and in the sampling state
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice

* 2 holds the amplifying phase with d = +1. 1 is the instant between the phi1e and phi1 falls:
* bottom plates on the input, top plates open, outputs reset
.param phase=2
.param amplifying={phase == 2}

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 10meg
vrefp vrefpsrc 0 dc 1.3 ac 0
rrefp vrefpsrc vrefp 25
vrefn vrefnsrc 0 dc 0.5 ac 0
rrefn vrefnsrc vrefn 25
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 25
vinp vinps 0 dc 0.9 ac 0
rinp vinps vinp 50
vinm vinms 0 dc 0.9 ac 0
rinm vinms vinm 50

* CLOCKS AND DECISION HELD
vphi1 phi1 0 {vdd*(1 - amplifying)}
vphi1b phi1b 0 {vdd*amplifying}
vphi1e phi1e 0 0
vphi1eb phi1eb 0 {vdd}
vphi2 phi2 0 {vdd*amplifying}
vphi2b phi2b 0 {vdd*(1 - amplifying)}
vcal cal 0 0
vhold hold 0 0
vdhi dhi 0 {vdd*amplifying}
vdlo dlo 0 0

* TRIM AT ZERO
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vround round 0 {vdd}

* STAGE FROM ITS BLOCKS
* as the loop bench builds it, with the gates and the C_U plates joined as in the stage
xbias vdd 0 iref vbn vcn vcp vbp vbtrim vcmi bias
xota vdd 0 topp topm topp topm voutp voutm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota
xcmfb vdd 0 voutp voutm vcm vbn vcp cmfb phi1 phi1b phi2 phi2b cmfb
xmdac vdd 0 vinp vinm vrefp vrefn vcm vcmi topp topm voutp voutm phi1 phi1b phi1e phi1eb phi2 phi2b
+ dhi dlo cal hold mdac
xsubadc vdd 0 vinp vinm vrefp vrefn voutp voutm phi1e phi2 cal sdhi sdlo cmp subadc
cwvoutp voutp 0 15f
cwvoutm voutm 0 15f
cwtopp topp 0 4f
cwtopm topm 0 4f
cwcmfb cmfb 0 5f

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

* AC FORCING
* each source reaches its node through 1 F, so the operating point is the circuit's own and the
* node is held at the source's AC level
vforcep forcep 0 dc 0 ac 0
vforcem forcem 0 dc 0 ac 0
cforcep forcep voutp 1
cforcem forcem voutm 1
vsump sump 0 dc 0 ac 0
vsumm summ 0 dc 0 ac 0
csump sump topm 1
csumm summ topp 1

* FLOATING NODES AT DC
* each capacitor that holds charge in phi2 is given its held voltage at DC, the CMFB sense node
* follows the output common mode, and the load gates, held on their capacitor in phi1, get 1 Gohm
* to the amplifier's parked output. The summing nodes take theirs through 1 Mohm rather than the
* loop bench's 1 Gohm, because at 100 C their junctions can leak tens of pA. The .ac runs hold the
* summing nodes, so the current in 1 Mohm is in phase with the drive and leaves the imaginary part,
* which the capacitances are read from, as it is
efbp nfbp 0 value={v(voutp) + v(vcmi) - 0.9}
efbm nfbm 0 value={v(voutm) + v(vcmi) - 0.9}
rfbp nfbp topm 1meg
rfbm nfbm topp 1meg
ecms ncms 0 value={(v(voutp) + v(voutm))/2}
rcms ncms xcmfb.sense 1g
rcmfbg cmfb xcmfb.amir 1g

.control
set num_threads=1
* the capacitances are read at 1 MHz, where the sampling gates' R_on moves them by under 1e-5
let omega = 2*pi*1e6

* AMPLIFYING PHASE
op
let vocm = (v(voutp)+v(voutm))/2
let vicm = (v(topp)+v(topm))/2
echo "vocm_v = $&vocm"
echo "vicm_v = $&vicm"
if (abs(vocm - 0.9) gt 0.05) | (abs(vicm - v(vcmi)) gt 0.02)
  echo "error: common mode out of band in phi2, vocm = $&vocm vicm = $&vicm"
  quit 1
end
let vref = v(vrefp)-v(vrefn)
echo "vref_v = $&vref"

* outputs driven, summing nodes held: the feedback capacitance
alter vforcep acmag=0.5
alter vforcem acmag=0.5
alter vforcem acphase=180
ac lin 1 1meg 1meg
let feedback = imag(i(vsump) - i(vsumm))/omega
echo "c_feedback_f = $&feedback"

* summing nodes driven, outputs held: every capacitance on the summing node
alter vforcep acmag=0
alter vforcem acmag=0
alter vsump acmag=0.5
alter vsumm acmag=0.5
alter vsumm acphase=180
ac lin 1 1meg 1meg
let total = -imag(i(vsump) - i(vsumm))/omega
echo "c_total_f = $&total"

* references driven at d = +1, summing nodes held: the DAC capacitance
alter vsump acmag=0
alter vsumm acmag=0
alter vrefp acmag=0.5
alter vrefn acmag=0.5
alter vrefn acphase=180
ac lin 1 1meg 1meg
let reference = imag((i(vsump) - i(vsumm))/(v(vrefp) - v(vrefn)))/omega
echo "c_reference_f = $&reference"

* SAMPLING STATE
* inputs driven, summing nodes held: the capacitance that the input charges
alterparam phase=1
reset
alter vrefp acmag=0
alter vrefn acmag=0
alter vinp acmag=0.5
alter vinm acmag=0.5
alter vinm acphase=180
op
let vocm = (v(voutp)+v(voutm))/2
echo "vocm_sampling_v = $&vocm"
if abs(vocm - 0.9) gt 0.05
  echo "error: output common mode $&vocm V in the sampling state"
  quit 1
end
ac lin 1 1meg 1meg
let input = imag((i(vsump) - i(vsumm))/(v(vinp) - v(vinm)))/omega
echo "c_input_f = $&input"
.endc
.end
