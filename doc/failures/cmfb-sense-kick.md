# CMFB sense node kicked by its own switches

With the error amplifier in place, the first transient runs at ff_hot left the output common mode at 0.94 to 0.96 V through each phi2 of the settle and gain benches while the sense node stayed at 0.900 V, so the loop was holding the wrong node. The AC loop bench had shown 35 dB there.

Cause: the refresh switches kept their 1/4 um gates from the passive CMFB, where the sense node carried 400 fF of load gate. The new sense node carries about 150 fF, and the 4 um PMOS half of each switch couples four times the charge of the 1 um NMOS half at every phase edge, so the sense capacitors took a standing charge of about 60 mV.

Fix: every CMFB switch is a minimum gate of 0.42/0.42 um, whose two halves couple about the same charge. The refresh capacitors settle through them in about 1 ns. The output common mode in phi2 now returns to within 2 mV of VCM in each phase at ff_hot (settle bench), and the settling and reset_output figures stayed within 0.2 ns and 0.1 mV of the passive CMFB's.
