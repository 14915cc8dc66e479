# CMFB without loop gain in phi2

The passive switched-capacitor CMFB, whose sense capacitors drove the gates of the two 57 um load devices directly, gave a return ratio at 100 kHz in phi2 of +1.1 dB at tt, +6.0 dB at ss_cold and -5.8 dB at ff_hot (loop bench, schematic OTA). Over 64 mismatch samples the output common mode spread from 0.855 to 0.935 V, and one sample left the offset bench's band.

Cause: the tail runs at the edge of saturation (Vds 0.13 V against a Vdsat of 0.13 V at tt, 0.12 against 0.16 V at ff_hot), so its output conductance is 0.9 mS at tt and 1.7 mS at ff_hot. In phi2 the summing nodes follow the output common mode through Cf and C_U (about half of it), and the input pair turns that into tail current. This loads the output common mode with about 0.7 mS, against 0.35 to 0.44 mS of CMFB transconductance after the divider of 127 fF of sense capacitance onto 270 fF of gate. With the tail replaced by an ideal current source, in a scratch copy of the loop bench that is not part of the project, the same CMFB gave 38 to 45 dB, so the tail was the whole limit. A wider tail helps little at these Vds: at ff, 100 C a 1000/1 um device still shows 300 uS at 0.15 V and 150 uS at 0.2 V (a single-device sweep at 500 uA, also run outside the project's benches), and a cascoded tail has no headroom under a 0.5 V output.

Fix: an error amplifier behind the switched-capacitor sense. The sense node sees one small gate (4/1 um at first, 8/2 um in the end), and a five-transistor amplifier with a gain of about 50 compares it with VCM and drives the load gates. Its cascoded PMOS mirror is a replica of the OTA load at its current density and Vds, so with no input error its output sat within 5 to 17 mV of where the load gates need it at every corner (loop bench operating point, schematic OTA, first version). The first version gave 37 to 48 dB at 100 kHz on the extracted OTA. The notes cmfb-sense-kick.md, cmfb-loop-crossover.md and cmfb-offset-in-phi1.md follow it to the netlist, which gives 39.6 to 50.4 dB in the sign-off run named in the README. The OTA and its layout are unchanged, and the CMFB reference branch of the bias block was removed.
