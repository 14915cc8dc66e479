# Output common mode under mismatch

In the 64-sample offset sweep at tt (`make offset64`) sample 12 gave no figure: in phi2 after the trim its summing nodes sat 21 to 25 mV below VCMI, outside the offset bench's 20 mV band, and its output common mode was 0.85 V. Over the 64 samples the output common mode at the same instant spread from 0.858 to 0.935 V (sigma 14 mV), and the summing nodes follow it through Cf.

Cause: the output reset in phi1 puts the outputs at VCM, so the switched-capacitor CMFB acts in phi2 as a proportional loop only, and its return ratio there is near 0 dB (1.0 dB at tt and -5.9 dB at ff_hot at 100 kHz, loop bench). The current balance between the load and the tail, which mismatch moves, then sets most of the output common mode.

Not mended yet. The CMFB needs more loop gain in phi2 (a larger share of the load on the CMFB, or the CMFB on the tail), which means a new stack budget and a redrawn OTA. It is listed on signoff/pending as output_cm_mismatch.
