# Equation 5 and the OTA's zero pair

Equation 5 of "The Pole-zero Doublet: a Cascode Operational Amplifier with Cross Coupled Capacitor" (Section II), fed with the pz bench's small-signal values of the extracted OTA, put p1 and p2 within 2 % of the fitted AC sweep but its zero pair at 0.04 +- 5.00j GHz at tt against a found 3.13 +- 1.68j GHz, so eq5_mean_err_pct was 44 % at tt and 39 to 51 % over the five corners (pz bench, commit 2db294d). The tf_model row allows 10 %.

The held-node admittances show why. The current into the cascode node follows the gate of M1 through 60 fF, not the 4 fF of Cgd1 that the operating point reports, and the current into the output follows node P through 350 fF against gm3. The kit's models have xpart = 0, so BSIM4 hands each drain 40 % of the channel charge, and that charge moves with the gate of M1 and with the source of the 240/0.8 um cascode. Fig. 3 of the paper has neither. The second term feeds node P forward into the output against gm3 and puts the zero pair into the right half plane, which equation 5 can't do.

Attempts:

1. Equation 5 with the operating point's values, as `make cu-choice` used them (ota_op bench, device names): not possible on the extracted OTA, whose devices signoff renumbers. On the schematic at commit b3dc5eb it put the zero pair at -0.23 +- 8.28j GHz.
2. Equation 5 with the measured values, Cgd1 taken as the gate's own coupling to node P: 39 to 51 % (printed as eq5_mean_err_pct).
3. Fig. 3 solved exactly with the drains' shares of the channel charge (cq1 from gate to drain, cq3 from node P to the output) and node P's coupling to the output: 0.16 to 0.70 % (mean_err_pct), 0.1 % on p1, 0.1 to 1.9 % on p2 and 0.1 to 0.4 % on the zero pair.

The module keeps equation 5 as published beside the extended solution, and the row compares the latter.

Note that the same charge makes the OTA's own zero a right-half-plane one for any C_U below about 60 fF at tt (gm1 / (C_U - Cgd1 - Cq1)), so the rule of C_U of at least 2 Cgd1 with Cgd1 from the operating point (4 fF) does not keep that zero in the left half plane. One unit of C_U is 22.4 fF.
