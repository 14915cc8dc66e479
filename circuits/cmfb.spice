.subckt cmfb vdd vss outp outm vcm vbn vcp cmfb phi1 phi1b phi2 phi2b

* SENSE CAPACITORS
* two MIM units a side, because every fF here loads the residue
xccp outp sense sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm outm sense sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* REFRESH CAPACITORS
* one unit a side, emptied at VCM in phi1 and laid across the sense pair in phi2, so the sense
* node sits at the output common mode with no level shift
xcsp rp rcp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsm rm rcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* PHI1 SWITCHES
* minimum gates, whose two halves kick the small sense node by about the same charge
xs1a rp vcm phi1 phi1b vdd vss tgate wn=0.42 wp=0.42
xs1b rcp vcm phi1 phi1b vdd vss tgate wn=0.42 wp=0.42
xs1c rm vcm phi1 phi1b vdd vss tgate wn=0.42 wp=0.42
xs1d rcm vcm phi1 phi1b vdd vss tgate wn=0.42 wp=0.42

* PHI2 SWITCHES
xs2a rp outp phi2 phi2b vdd vss tgate wn=0.42 wp=0.42
xs2b rcp sense phi2 phi2b vdd vss tgate wn=0.42 wp=0.42
xs2c rm outm phi2 phi2b vdd vss tgate wn=0.42 wp=0.42
xs2d rcm sense phi2 phi2b vdd vss tgate wn=0.42 wp=0.42

* ERROR AMPLIFIER
* a passive divider onto the load gates gave about 1 dB of return ratio, because the input pair
* pulls on the output common mode through Cf once the OTA tail leaves saturation; the sense node
* now sees one small gate and the amplifier's gain of about 50 stands against that pull
* 8/2 um lvt for matching, in weak inversion for gain
xa1 amir sense atail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 aout vcm atail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA at the OTA tail's current density
xat atail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CASCODED MIRROR
* a replica of the OTA load at its current density and Vds, so that with no error at the input the
* output sits where the load gates need it; 5 uA on 5.2 um is the load's 0.96 uA/um, and the
* cascodes match the bias block's replica
xa3 amid amir vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
xa4 bmid amir vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
xa5 amir vcp amid vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
xa6 aout vcp bmid vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78

* OUTPUT HOLD
* the output reset hides the common mode in phi1, so the load gates are driven in phi2 only and
* held on the compensation capacitor in phi1, while the amplifier output is parked on its mirror.
* Driven in both phases, the amplifier integrated its own offset through phi1 and the output
* common mode in phi2 moved by more than twice that offset.
xsh aout cmfb phi2 phi2b vdd vss tgate wn=0.42 wp=0.42
xpk aout amir phi1 phi1b vdd vss tgate wn=0.42 wp=0.42

* COMPENSATION
* dominant pole of the common-mode loop and the hold capacitor, referred to vdd like the load
* gates; 10 kohm in series puts a zero near 16 MHz, so the loop crosses over where the amplifier
* adds little phase
xcc vdd ccz sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrz ccz cmfb vss sky130_fd_pr__res_high_po w=0.69 l=20.6

* WIRE LOADS
cwse sense vss 8f
cwrp rp vss 2f
cwrm rm vss 2f
cwrcp rcp vss 2f
cwrcm rcm vss 2f
cwam amir vss 2f
cwao aout vss 2f
cwat atail vss 2f
.ends cmfb
