# Static gain error at ss_hot

With the NMOS cascode at L = 0.3 um, the gain bench gave -0.75 % at ss_hot and -0.70 % at typical (limit +-0.7 %). The loop gain at 10 kHz was 48.7 dB, and R_CAS (gm3 ro3 ro1, about 320 kohm) set the output resistance, since R_D was near 2 Mohm.

Fix: the NMOS cascode went to W = 80 um at L = 0.5 um (gm*ro near 90). The gain bench then gave -0.60 % at typical and -0.64 % at ss_hot.
