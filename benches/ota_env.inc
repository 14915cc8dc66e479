* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 10meg
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 25
xbias vdd 0 iref vbn vcn vcp vbp vbtrim vcmi bias

* CLOCKS HELD IN PHI2
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* TRIM
* mid code with the rounding unit on cancels exactly
.param code=16
.param round_on=1
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vround round 0 {vdd*round_on}

* OTA AND CMFB
xota vdd 0 inp inm inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota
xcmfb vdd 0 outp outm vcm vbn vcp cmfb phi1 phi1b phi2 phi2b cmfb

* LOADS
* next stage (Cs + Cf + Cd) and Cf in series with the summing node, per side
cloadp outp 0 700f
cloadm outm 0 700f

* DC SERVO
* differential output to VOD_TARGET through 1e9 H, AC drive through 1 F
.param vod_target=0
efbp fbp 0 value={v(vcmi) - 0.5*100*(v(outp)-v(outm)-vod_target)}
efbm fbm 0 value={v(vcmi) + 0.5*100*(v(outp)-v(outm)-vod_target)}
lfbp fbp inp 1e9
lfbm fbm inm 1e9
vacp acp 0 dc 0 ac 0.5
vacm acm 0 dc 0 ac -0.5
cacp acp inp 1
cacm acm inm 1

* CMFB SENSE NODE AT DC
* the sense node floats behind its capacitors, which hold no voltage in phi2, so it gets a resistor
* to the output common mode. 1 Gohm rather than 1 Tohm, because ngspice's gmin of 1e-12 S on every
* junction would set the node. At 100 C the switch junctions leak about 7 pA through it, so the
* output common mode reads 6 mV high here.
ecms ncms 0 value={(v(outp) + v(outm))/2}
rcms ncms xcmfb.sense 1e9

