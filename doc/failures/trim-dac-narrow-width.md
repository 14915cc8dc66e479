# Trim DAC not monotonic

With the bit sources drawn as single devices of W = 1, 2, 4, 8 and 16 um at L = 2 um, the bit weights came out 1 : 1.64 : 2.87 : 5.3 instead of powers of two, and the code 7 to 8 step went the wrong way (trim bench at tt, monotonic = 0). The narrow-width effect gives the 1 um device a different threshold from the wide ones.

Fix: every bit is built from 1 um fingers (nf = 2^k), and so is the bias diode. The next run was monotonic with steps of 0.58 mV.
