# Output common mode under mismatch

In the 64-sample offset sweep at tt (`make offset64`) sample 12 gave no figure: in phi2 after the trim its summing nodes sat 21 to 25 mV below VCMI, outside the offset bench's 20 mV band, and its output common mode was 0.85 V. Over the 64 samples the output common mode at the same instant spread from 0.858 to 0.935 V (sigma 14 mV), and the summing nodes follow it through Cf.

Cause: the output reset in phi1 puts the outputs at VCM, so the switched-capacitor CMFB acts in phi2 as a proportional loop only, and its return ratio there is near 0 dB (1.0 dB at tt and -5.9 dB at ff_hot at 100 kHz, loop bench). The current balance between the load and the tail, which mismatch moves, then sets most of the output common mode.

Mended in three steps, each in its own note: the CMFB got an error amplifier behind the switched-capacitor sense (cmfb-passive-return-ratio.md), minimum switches on its sense node (cmfb-sense-kick.md), and drive of the load gates in phi2 only (cmfb-offset-in-phi1.md). Its return ratio at 100 kHz is now 39.6 dB or more at every corner. In the 64-sample sweep at tt every sample gave its figures, the summing nodes stayed within 8.7 mV of VCMI, and the output common mode spread from 0.8846 to 0.9038 V. That is 0.4 mV outside the aim of 15 mV at tt and 1.0 mV outside it at ss_hot (16 samples), so the aim stays on signoff/pending (doc/mismatch.md).
