ronresidue loop gain in the amplifying phase, differential and common mode
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/mdac.spice
.include circuits/subadc.spice

.param dhi_level=0
.param dlo_level=0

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
vdhi dhi 0 {dhi_level}
vdlo dlo 0 {dlo_level}

* TRIM AT ZERO
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vround round 0 {vdd}

* STAGE FROM ITS BLOCKS, LOOPS BROKEN BY INJECTION
* the differential loop opens between the input gates and the C_U pair
xbias vdd 0 iref vbn vcn vcp vbp vbtrim vcmi bias
xota vdd 0 gatep gatem topp topm voutp voutm cmfbin vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota
xcmfb vdd 0 voutp voutm vcm vbn vcp cmfbout phi1 phi1b phi2 phi2b cmfb
xmdac vdd 0 vinp vinm vrefp vrefn vcm vcmi topp topm voutp voutm phi1 phi1b phi1e phi1eb phi2 phi2b
+ dhi dlo cal hold mdac
xsubadc vdd 0 vinp vinm vrefp vrefn voutp voutm phi1e phi2 cal sdhi sdlo cmp subadc
cwvoutp voutp 0 15f
cwvoutm voutm 0 15f
cwtopp topp 0 4f
cwtopm topm 0 4f
cwcmfb cmfbout 0 5f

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

* DIFFERENTIAL INJECTION
* voltage and current runs combine into the loop gain (Middlebrook, both injections)
vzp gatep topp dc 0 ac 0.5
vzm gatem topm dc 0 ac 0.5 180
izp 0 gatep dc 0 ac 0
izm 0 gatem dc 0 ac 0

* COMMON-MODE INJECTION
vzc cmfbin cmfbout dc 0 ac 0
izc 0 cmfbin dc 0 ac 0

* FLOATING NODES AT DC
* each capacitor that holds charge in phi2 gets 1 Gohm in series with its held voltage
efbp nfbp 0 value={v(voutp) + v(vcmi) - 0.9}
efbm nfbm 0 value={v(voutm) + v(vcmi) - 0.9}
rfbp nfbp topm 1g
rfbm nfbm topp 1g
* the CMFB sense capacitors hold no voltage. At 100 C about 7 pA of switch junction leakage flows
* through this resistor, so the output common mode reads 6 mV high here; the refresh holds it in the
* stage
ecms ncms 0 value={(v(voutp) + v(voutm))/2}
rcms ncms xcmfb.sense 1g

.control
set num_threads=1
op
let vocm = (v(voutp)+v(voutm))/2
let vicm = (v(topp)+v(topm))/2
let vcmi_op = v(vcmi)
echo "vocm_v = $&vocm"
set cmok = 0
if (abs(vocm - 0.9) lt 0.05) & (abs(vicm - vcmi_op) lt 0.02)
  set cmok = 1
end

* differential, voltage then current
ac dec 40 1k 20g
let vx = v(gatep)-v(gatem)
let vy = v(topp)-v(topm)
let tv = -vy/vx
let beta_array = -vy/(v(voutp)-v(voutm))
alter vzp acmag=0
alter vzm acmag=0
alter izp acmag=0.5
alter izm acmag=0.5
alter izm acphase=180
ac dec 40 1k 20g
let iy = i(vzp)-i(vzm)
let ix = 1 - iy
let ti = iy/ix
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* feedback factor
* the voltage run's divider leaves out the gate, whose current follows the small error voltage.
* (Tv + 1)/(Ti + 1) is the gate's admittance over the array's, so it loads the divider with Cgs and
* Miller Cgd; read at 10 MHz, above the OTA's dominant pole, where the cascode node's gain is flat
let gate_load = (ac1.tv + 1)/(ti + 1)
let beta_dm = real(ac1.beta_array/(1 + gate_load))
meas ac beta find beta_dm at=10meg
set beta_text = "$&beta"
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop.dat tdb tph
meas ac fc_dm when tdb=0
meas ac ph_dm find tph at=fc_dm
let turns = floor(tph[0]/360 + 0.5)
let pm_dm = 180 + ph_dm - 360*turns
let fc_dm_mhz = fc_dm/1e6
set pm_text = "$&pm_dm"
meas ac loop_db find tdb at=10k
set loop_text = "$&loop_db"
set fc_text = "$&fc_dm_mhz"

* common mode, voltage then current
* from 10 Hz, because the CMFB loop can cross 0 dB below 1 kHz as well as near 1 MHz; the margin
* is the smaller of those at its first and last crossing
alter izp acmag=0
alter izm acmag=0
alter vzc acmag=1
ac dec 40 10 20g
let tvc = -v(cmfbout)/v(cmfbin)
alter vzc acmag=0
alter izc acmag=1
ac dec 40 10 20g
let iyc = i(vzc)
let ixc = 1 - iyc
let tic = iyc/ixc
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
let turns = floor(tcph[0]/360 + 0.5)
meas ac fc_cm_first when tcdb=0 cross=1
meas ac ph_cm_first find tcph at=fc_cm_first
meas ac fc_cm_last when tcdb=0 cross=last
meas ac ph_cm_last find tcph at=fc_cm_last
let pm_cm = min(180 + ph_cm_first - 360*turns, 180 + ph_cm_last - 360*turns)
meas ac cm_loop_db find tcdb at=100k

if $cmok
  echo "pm_deg = $pm_text"
  echo "fc_mhz = $fc_text"
  echo "loop_gain_db = $loop_text"
  echo "cm_pm_deg = $&pm_cm"
  echo "cm_loop_db = $&cm_loop_db"
  echo "beta = $beta_text"
else
  echo "error: common mode out of band"
end
.endc
.end
