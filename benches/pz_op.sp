ronresidue pz bench, operating point of the OTA on its bias block

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 10meg
xbias vdd 0 iref vbn vcn vcp vbp vbtrim vcmi bias

* TRIM AT ZERO
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vround round 0 {vdd}

* OTA
xota vdd 0 inp inm inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota

* SERVOS
* the load gates hold the output common mode at VCM and the inputs null the differential output,
* around VCMI from the bias block; the other decks take these voltages as fixed sources
ecm cmfb 0 value={v(vbp) + 50*((v(outp) + v(outm))/2 - 0.9)}
einp inp 0 value={v(vcmi) - 50*(v(outp) - v(outm))}
einm inm 0 value={v(vcmi) + 50*(v(outp) - v(outm))}

.control
set num_threads=1
set numdgt=12
op
let op_vbn = v(vbn)
let op_vcn = v(vcn)
let op_vcp = v(vcp)
let op_vbp = v(vbp)
let op_vbtrim = v(vbtrim)
let op_vcmi = v(vcmi)
let op_cmfb = v(cmfb)
let op_inp = v(inp)
let op_inm = v(inm)
let op_casp = v(xota.casp)
let op_casm = v(xota.casm)
let op_outp = v(outp)
let op_outm = v(outm)
let op_loadp = v(xota.loadp)
let op_loadm = v(xota.loadm)
print op_vbn op_vcn op_vcp op_vbp op_vbtrim op_vcmi op_cmfb op_inp op_inm op_casp op_casm op_outp op_outm op_loadp op_loadm
.endc
.end
