.include benches/pz_ota.inc

* INPUT
* the gates follow the node drive around their operating points; .pz takes its input across drive
einp inp vgp drive 0 0.5
einm inm vgm drive 0 -0.5
vgp vgp 0 {op_inp}
vgm vgm 0 {op_inm}

* LOAD
* the array as MIM units with the summing node left floating (1 Tohm to ground for the operating
* point), and the rest of the stage's load on each node as measured by pz_load.sp
xarrp sump outp pzarray
xarrm summ outm pzarray
crop outp 0 {c_rest_out}
crom outm 0 {c_rest_out}
crsp sump 0 {c_rest_sum}
crsm summ 0 {c_rest_sum}
rdcp sump 0 1t
rdcm summ 0 1t
