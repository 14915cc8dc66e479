.subckt tgate a b en enb vdd vss wn=8 wp=40 nfn=1 nfp=1
* The defaults come from the switch bench at ss, 1.7 V, -20 C. Near 0.9 V the lvt nfet is almost
* off there and the pfet carries the gate alone, so wp sets the peak R_on (447 ohm at 0.9 V) and
* wn only has to keep the low end below it. wn=10 wp=48 gave 367 ohm, more margin than needed.
* The gate has no net of its own; wire loads sit on the nets of the cell that uses it.
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nfn} ad={0.29*wn/nfn*floor((nfn+1)/2)}
+ as={0.29*wn/nfn*floor((nfn+2)/2)} pd={2*floor((nfn+1)/2)*(wn/nfn+0.29)} ps={2*floor((nfn+2)/2)*(wn/nfn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nfp} ad={0.29*wp/nfp*floor((nfp+1)/2)}
+ as={0.29*wp/nfp*floor((nfp+2)/2)} pd={2*floor((nfp+1)/2)*(wp/nfp+0.29)} ps={2*floor((nfp+2)/2)*(wp/nfp+0.29)}
.ends tgate
