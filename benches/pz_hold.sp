ronresidue pz bench, admittances of the OTA between its gate, cascode node and output
.include benches/pz_ota.inc

* HELD NODES
* the half circuit is inp (gate), xota.casp (cascode node), xota.loadp (load node) and outm
* (output); each pair is held at its operating point and driven differentially in turn, and the
* held sources' currents give the admittances between the four nodes at 1 MHz
vxp inp 0 dc {op_inp} ac 0
vxm inm 0 dc {op_inm} ac 0
vpp xota.casp 0 dc {op_casp} ac 0
vpm xota.casm 0 dc {op_casm} ac 0
vqp xota.loadp 0 dc {op_loadp} ac 0
vqm xota.loadm 0 dc {op_loadm} ac 0
vop outp 0 dc {op_outp} ac 0
vom outm 0 dc {op_outm} ac 0

.control
set num_threads=1
set numdgt=12
alter vxp acmag=0.5
alter vxm acmag=-0.5
ac lin 1 1meg 1meg
let y_xx = -i(vxp)/0.5
let y_px = -i(vpp)/0.5
let y_qx = -i(vqp)/0.5
let y_ox = -i(vom)/0.5
alter vxp acmag=0
alter vxm acmag=0
alter vpp acmag=0.5
alter vpm acmag=-0.5
ac lin 1 1meg 1meg
let y_xp = -i(vxp)/0.5
let y_pp = -i(vpp)/0.5
let y_qp = -i(vqp)/0.5
let y_op = -i(vom)/0.5
alter vpp acmag=0
alter vpm acmag=0
alter vqp acmag=0.5
alter vqm acmag=-0.5
ac lin 1 1meg 1meg
let y_xq = -i(vxp)/0.5
let y_pq = -i(vpp)/0.5
let y_qq = -i(vqp)/0.5
let y_oq = -i(vom)/0.5
alter vqp acmag=0
alter vqm acmag=0
alter vom acmag=0.5
alter vop acmag=-0.5
ac lin 1 1meg 1meg
let y_xo = -i(vxp)/0.5
let y_po = -i(vpp)/0.5
let y_qo = -i(vqp)/0.5
let y_oo = -i(vom)/0.5
print ac1.y_xx ac1.y_px ac1.y_qx ac1.y_ox ac2.y_xp ac2.y_pp ac2.y_qp ac2.y_op ac3.y_xq ac3.y_pq ac3.y_qq ac3.y_oq ac4.y_xo ac4.y_po ac4.y_qo ac4.y_oo
.endc
.end
