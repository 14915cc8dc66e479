# CMFB node set by gmin in the AC decks

The first ota_ac run put the output common mode at 0.16 V. The CMFB node floats behind its sense capacitors in phi2, and the deck gave it a 1 Tohm path to the voltage those capacitors hold. ngspice adds gmin (1e-12 S) across every junction, which is as strong as 1 Tohm, so the node settled where the leakage paths put it.

Fix: the DC paths are 1 Gohm. With 200 to 600 fF on the node the corner is below 1 kHz, and the AC figures are read at 10 kHz and above.
