# Tail device in triode at typical

The operating point of the 400 uA version showed the tail at Vds = 0.139 V against a Vdsat of 0.161 V, with gds of 1 mS. The output common mode then followed the summing-node common mode through the tail, and the input devices had only 0.16 V of Vds (gm*ro of 17).

Fix: the tail was widened to W = 250 um (500 uA, Vdsat near 0.12 V) with its bias replica scaled to match.
