.subckt ota vdd vss inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round
xcore vdd vss inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota_core
xcu inp inm outp outm ota_cu
.ends ota

* The core and the C_U pair are separate subcircuits so that the loop bench can break the loop
* at the input devices' gates, between gm1 and C_U.
.subckt ota_core vdd vss inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round

* TAIL
* 500 uA, wide enough to stay out of triode at 0.15 V of Vds, long for output resistance
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.6 ps=500.6

* INPUT PAIR
* lvt so that VCMI stays near 0.8 V with the tail in saturation; wide for Vdsat near 0.1 V at 0.15 V of Vds
xm1p casp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1m casm inm tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.6 ps=120.6

* NMOS CASCODE
* L=0.5 for gm*ro near 90, which sets R_CAS; Vdsat near 0.11 V for 0.17 V of Vds at the lowest output
xm3p outm vcn casp vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm3m outp vcn casm vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6

* PMOS CASCODE
* short and no wider than the swing needs, its drain is the largest part of the output load
xm5p outm vcp loadp vdd sky130_fd_pr__pfet_01v8 w=150 l=0.35 ad=43.5 as=43.5 pd=300.6 ps=300.6
xm5m outp vcp loadm vdd sky130_fd_pr__pfet_01v8 w=150 l=0.35 ad=43.5 as=43.5 pd=300.6 ps=300.6

* PMOS LOAD
* three quarters fixed from vbp, one quarter from the CMFB, 11.4x the bias replica (228 uA) at 0.2 V
xm7ap loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=171 l=0.5 ad=49.59 as=49.59 pd=342.6 ps=342.6
xm7am loadm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=171 l=0.5 ad=49.59 as=49.59 pd=342.6 ps=342.6
xm7bp loadp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=57 l=0.5 ad=16.53 as=16.53 pd=114.6 ps=114.6
xm7bm loadm cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=57 l=0.5 ad=16.53 as=16.53 pd=114.6 ps=114.6

* TRIM DAC
xtrim vdd vss casp casm vbtrim trim0 trim1 trim2 trim3 trim4 round trimdac

* WIRE LOADS
* estimated routing to the C_U pair and the stage
cwcasp casp vss 4f
cwcasm casm vss 4f
cwoutp outp vss 10f
cwoutm outm vss 10f
cwinp inp vss 5f
cwinm inm vss 5f
.ends ota_core

.subckt ota_cu inp inm outp outm
* CROSS-COUPLED C_U
* one MIM unit each, output to the gate of the opposite-sense input device. make cu-choice (the
* transfer-function model on the ota_op bench at tt) meets 65 degrees without C_U and sets the
* 2 Cgd1 floor at 11.6 fF, which one unit covers
xcup outp inp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcum outm inm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends ota_cu
