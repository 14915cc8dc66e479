.subckt tgate a b en enb vdd vss wn=8 wp=40
* The defaults come from the switch bench at ss, 1.7 V, -20 C. Near 0.9 V the lvt nfet is almost
* off there and the pfet carries the gate alone, so wp sets the peak R_on (447 ohm at 0.9 V) and
* wn only has to keep the low end below it. wn=10 wp=48 gave 367 ohm, more margin than needed.
* The gate has no net of its own; wire loads sit on the nets of the cell that uses it.
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate
