# ngspice .pz on the loaded OTA

The pz bench first took the loaded OTA's poles and zeros from ngspice's .pz alone. On the extracted OTA with the array and the stage's load (pz_poles.sp and pz_zeros.sp, commit 2db294d) .pz returned 1261 poles, of which 428 to 1051 lay in the right half plane depending on the corner, and took 80 to 120 s per run on one thread. On the schematic OTA it returned 261 poles in about 1.5 s, 100 to 144 of them in the right half plane at tt and ss_hot. A stable amplifier has none, and the roots did not give the AC sweep back. Every BSIM4 device here brings three body nodes, and the root search loses itself among the resulting hundreds of roots between 0.1 Hz and 10 THz. A scratch deck outside the project's benches, without the array and with the input driven through 1 Tohm instead of a controlled source, gave the same.

Fix: .pz still runs, poles and zeros each under a 2-minute time-out, but its roots are used only when every pole is in the left half plane and the roots reproduce the AC sweep within 5 % rms. Otherwise (every corner so far) the found roots come from a rational fit of the AC sweep from 1 kHz to 100 GHz (measure/ratfit.py, relaxed vector fitting with five poles started at 10 kHz, 1 MHz, 100 MHz, 3 GHz and 30 GHz). The fit fails above 0.1 % rms or 1 % at any point. At the five corners it stayed within 0.0008 to 0.0019 % rms, and the bench labels its figures fit_ and prints found_by_fit = 1.
