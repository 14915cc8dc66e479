* ronresidue telescopic cascode OTA with cross-coupled C_U and trim DAC
.subckt ota vdd vss inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round
xcore vdd vss inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota_core
xcu inp inm outp outm ota_cu
.ends ota

* The core and the C_U pair are separate subcircuits so that the loop bench can break the loop
* at the input devices' gates, between gm1 and C_U.
.subckt ota_core vdd vss inp inm outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round

* TAIL
* 400 uA at a Vds of 0.15 V, long for output resistance
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6

* INPUT PAIR
* lvt so that VCMI stays near 0.8 V with the tail in saturation; wide for Vdsat near 0.1 V at 0.15 V of Vds
xm1p casp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1m casm inm tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.6 ps=120.6

* NMOS CASCODE
* Vds of 0.2 V at the lowest output (0.5 V), gm*ro of about 45 at ss_hot
xm3p outm vcn casp vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3m outp vcn casm vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS CASCODE
* Vdsat near 0.14 V so that the output reaches 1.3 V at 1.7 V supply
xm5p outm vcp loadp vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
xm5m outp vcp loadm vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6

* PMOS LOAD
* three quarters fixed from vbp, one quarter from the CMFB, 9x the bias replica (180 uA) at 0.2 V
xm7ap loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=135 l=0.5 ad=39.15 as=39.15 pd=270.6 ps=270.6
xm7am loadm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=135 l=0.5 ad=39.15 as=39.15 pd=270.6 ps=270.6
xm7bp loadp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm7bm loadm cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58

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
* one MIM unit each, output to the gate of the opposite-sense input device
xcup outp inp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcum outm inm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends ota_cu
