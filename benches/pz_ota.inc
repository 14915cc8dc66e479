* SUPPLY AND BIAS PORTS
* every port of the OTA held at the value that the operating-point deck (pz_op.sp) found
vdd vdd 0 {vdd}
vbn vbn 0 {op_vbn}
vcn vcn 0 {op_vcn}
vcp vcp 0 {op_vcp}
vbp vbp 0 {op_vbp}
vbtrim vbtrim 0 {op_vbtrim}
vcmfb cmfb 0 {op_cmfb}

* TRIM AT ZERO
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vround round 0 {vdd}

* OTA
* each C_U plate is joined to its gate, as in the stage
xota vdd 0 inp inm inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota
