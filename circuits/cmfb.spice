.subckt cmfb vdd vss outp outm vcm vbcm cmfb phi1 phi1b phi2 phi2b

* SENSE CAPACITORS
* two MIM units a side, because every fF here loads the residue; the Cf network carries the
* fast common-mode loop in phi2, so the CMFB only has to hold the level
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm outm cmfb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* REFRESH CAPACITORS
* one unit a side, charged to VCM - VBCM in phi1 and laid across the sense pair in phi2
xcsp rp rcp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsm rm rcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* PHI1 SWITCHES
* small gates, the refresh caps are 20 fF
xs1a rp vcm phi1 phi1b vdd vss tgate wn=1 wp=4
xs1b rcp vbcm phi1 phi1b vdd vss tgate wn=1 wp=4
xs1c rm vcm phi1 phi1b vdd vss tgate wn=1 wp=4
xs1d rcm vbcm phi1 phi1b vdd vss tgate wn=1 wp=4

* PHI2 SWITCHES
xs2a rp outp phi2 phi2b vdd vss tgate wn=1 wp=4
xs2b rcp cmfb phi2 phi2b vdd vss tgate wn=1 wp=4
xs2c rm outm phi2 phi2b vdd vss tgate wn=1 wp=4
xs2d rcm cmfb phi2 phi2b vdd vss tgate wn=1 wp=4

* WIRE LOADS
cwcm cmfb vss 8f
cwrp rp vss 2f
cwrm rm vss 2f
cwrcp rcp vss 2f
cwrcm rcm vss 2f
.ends cmfb
