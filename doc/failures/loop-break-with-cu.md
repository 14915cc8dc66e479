# Loop gain broken at the OTA input pins

Double injection (voltage and current) between the summing node and the OTA input pin gave a loop gain of 24 dB at 153 degrees at 1 kHz, where about 50 dB at 0 degrees was expected. C_U sits between the output and that same pin, so the OTA side of the break had a negative input capacitance (C_U times the gain) and was itself unstable when current-driven. The result was not a usable return ratio.

Fix: ota.spice is split into `ota_core` and `ota_cu`, and the loop bench breaks the loop between the input gates and the C_U pair, which is the return ratio of gm1. The stage still instantiates `ota`.
