# OTA gain at full swing, ss_hot

The first stack gave 59 dB at the common mode but 32 dB with the outputs at +-0.4 V a side at ss_hot (ota_ac, gain_swing_high_db). At 1.7 V and 100 C the NMOS cascode had 0.12 V across it at the 0.5 V output and the PMOS cascode 0.1 V at 1.3 V, both under their Vdsat.

Fix: the node voltages were budgeted again at 1.7 V: tail 0.15 V, input drains 0.33 V, PMOS load 0.2 V. The devices were widened for a Vdsat near 0.1 to 0.14 V. ss_hot now gives 45.1 dB at full swing.
