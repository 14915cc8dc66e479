.subckt bias vdd vss iref vbn vcn vcp vbp vbtrim vcmi

* REFERENCE MIRROR
* 20 uA in, every branch below runs at 20 uA
xni iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0 pref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VCMI REPLICA
* input device at the OTA's current density over 3.75 kohm, which also carries the trim replica's
* 20 uA, so VCMI is Vgs1 plus 0.15 V of tail headroom
xp1 vcmi pref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1v vcmi vcmi vsrc vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38
xrt vsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=6.85

* TAIL REFERENCE
* wide-swing: the replica input device holds the tail replica at the OTA's own tail Vds
xp2 vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1r vbn vcmi ntail vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38
xnt ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS CASCODE BIAS
* cascode replica over 17.5 kohm puts the input drains near 0.34 V
xp3 vcn pref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3r vcn vcn ncas vss sky130_fd_pr__nfet_01v8 w=21 l=0.8 ad=6.09 as=6.09 pd=42.58 ps=42.58
xrc ncas vss vss sky130_fd_pr__res_high_po w=0.69 l=36

* PMOS CASCODE BIAS
* 10 kohm from vdd leaves about 0.2 V across the PMOS load
xrp vdd pcas vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xm5v vcp vcp pcas vdd sky130_fd_pr__pfet_01v8 w=18.6 l=0.5 ad=5.394 as=5.394 pd=37.78 ps=37.78
xn3 vcp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS LOAD BIAS
* cascoded replica of the OTA's load at its current density
xm7r p7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.5 nf=2 ad=3.045 as=3.045 pd=22.16 ps=22.16
xm5r vbp vcp p7 vdd sky130_fd_pr__pfet_01v8 w=18.6 l=0.5 ad=5.394 as=5.394 pd=37.78 ps=37.78
xn4 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM DAC BIAS
* an input-device replica at the OTA's Vgs sets the trim unit, so the unit follows the input pair's
* current; thirteen 1 um fingers, so a trim unit finger carries 1/13 of it (1.5 uA)
xm1t vbtrim vcmi vsrc vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38
xpt vbtrim vbtrim vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=2 nf=13 ad=3.77 as=3.77 pd=59.54 ps=59.54

* DECOUPLING
* VCMI takes the top-plate kicks, so it gets the largest
xdcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdcp vdd vcp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* WIRE LOADS
cwbn vbn vss 20f
cwcn vcn vss 20f
cwcp vcp vss 20f
cwbp vbp vss 20f
cwcmi vcmi vss 30f
.ends bias
