# OTA gain at ff, 1.7 V, 100 C

The first build gave 56.0 dB of DC gain (ota_ac, limit 57 dB) and -1.03 % of gain error (gain bench, limit 0.7 %) at ff_hot, with every other corner met. At 1.7 V and 100 C the fast devices leave the input pair about 0.17 V of Vds, so the 60 um input devices at L = 0.3 um came near triode, and the NMOS cascode at L = 0.5 um had too little gm*ro to hold R_CAS up at +-0.4 V a side.

Fix: the input pair went to 80 um (lvt, L = 0.3 um) for a lower Vdsat, the NMOS cascode to 240 um at L = 0.8 um, and the PMOS cascode to 215 um at L = 0.5 um, with the bias replicas scaled to match. On the extracted OTA (`signoff sim signoff/ronresidue.toml ota_ac --corner ff_hot`, gain likewise) ff_hot now gives 64.2 dB, 57.2 dB at +-0.4 V a side and -0.59 % of gain error.

The 0.5 % aim at the worst corner is not reached. Seven sizings of the stack were simulated in copies of the tree before drawing. The best at ff_hot (-0.594 % on the schematic) lost the output common-mode loop there, and the chosen one gave -0.635 % on the schematic and -0.59 % extracted. What is left is set by the gain at the swing edges, not by leakage or settling.
