# pz bench

The pz bench holds the transfer-function module (model/ota_tf.py) to ngspice on the very netlist that signoff hands it, which is the extracted OTA with the schematic bias block, array and stage around it. The OTA is loaded as in phi2: the array as MIM units with the summing node floating (the extracted terms and wire loads of circuits/mdac.spice, no switch), and on each node the rest of the stage's load lumped as measured. Every bias port is held at its operating point. The bench prints the module's and the simulator's p1, p2, zero pair and doublet, and mean_err_pct, the mean relative error of p1, p2 and the zero pair, which the tf_model row holds within 10 %.

## Runs

measure/pz.py runs these decks in the run folder, each under its own time-out, and exits non-zero when any of them fails, prints an error or leaves a figure out.

| Deck | What it gives |
|---|---|
| pz_op.sp | operating point on the bias block, with the load gates and inputs servoed to VCM and zero output |
| pz_load.sp | the loop bench's stage network without the OTA, held at its outputs and summing nodes, against the array alone and a lone copy of the next stage, 1 MHz to 3 GHz |
| pz_hold.sp | admittances between the OTA's gate, cascode node, load node and output, each held and driven in turn at 1 MHz |
| pz_ac.sp | the loaded OTA's differential transfer function, 1 kHz to 100 GHz |
| pz_poles.sp, pz_zeros.sp | ngspice .pz, 10 s each |

Device names can't be read from the extracted netlist, so the module's inputs come from admittances: gm1 is the cascode node's current per volt at the gate with the node held, and so on. The module then solves Fig. 3 of "The Pole-zero Doublet: a Cascode Operational Amplifier with Cross Coupled Capacitor" (Section II) with the drains' shares of the channel charge of M1 and M3, which equation 5 leaves out and which move the zero pair into the right half plane (doc/failures/tf-model-zero-pair.md). Equation 5 as published is printed beside it as eq5_mean_err_pct. The module's doublet is that of the cascode load, equations 3 and 4.

The found roots come from .pz only when every pole lies in the left half plane and the roots give the AC sweep back within 5 % rms. So far .pz never has (doc/failures/pz-ngspice-roots.md), and the found roots are a five-pole fit of the AC sweep (measure/ratfit.py), which fails above 0.1 % rms or 1 % at any point. Such figures are named fit_ and the bench prints found_by_fit = 1. The found p2 is the pole, other than p1, whose term in the partial fractions is largest, the found doublet is the pole whose term is smallest with its nearest zero, and the zero pair is the two lowest zeros left.

The bench also writes ota_small_signal.txt, the module's input, into its run folder, headed with the corner, the OTA's netlist and the commit. `make cu-choice` runs the bench at tt and the module's C_U table on that file, and tests/cases/pz_schematic_tt.txt and pz_schematic_ss_hot.txt are two such files from runs on the schematic OTA.

## Results

Commit 2db294d, `signoff sim signoff/ronresidue.toml pz --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3`, extracted OTA, 7.1 minutes of wall time for the five corners. At tt alone (`--corner tt -j 1`) the bench took 4.1 minutes, both .pz runs out of their 2 minutes. With 30 s for each .pz run it took 68 s at tt, and with 10 s, 29 s (commit 74e6351); the figures below are unchanged, because they never came from .pz. Frequencies are in Hz, the zero pair in GHz (one of the pair).

| corner | p1 module | p1 fit | p2 module | p2 fit | zero pair module | zero pair fit | doublet fit | doublet module (eq. 3, 4) | mean_err_pct | eq5_mean_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -117.3 k | -117.4 k | -897 M | -907 M | 3.13 + 1.67j | 3.13 + 1.68j | -708 M / -721 M | -909 M / -907 M | 0.47 | 44.2 |
| ss_hot | -100.7 k | -100.8 k | -778 M | -784 M | 2.45 + 1.72j | 2.44 + 1.73j | -597 M / -605 M | -806 M / -804 M | 0.31 | 38.9 |
| ss_cold | -98.2 k | -98.4 k | -942 M | -943 M | 3.08 + 1.94j | 3.07 + 1.95j | -683 M / -690 M | -965 M / -963 M | 0.16 | 40.6 |
| ff_cold | -151.3 k | -151.5 k | -992 M | -1006 M | 3.77 + 1.32j | 3.77 + 1.34j | -782 M / -800 M | -1003 M / -1001 M | 0.63 | 50.9 |
| ff_hot | -179.0 k | -179.2 k | -802 M | -817 M | 2.91 + 1.31j | 2.91 + 1.31j | -642 M / -659 M | -824 M / -822 M | 0.70 | 47.7 |

The fit stayed within 0.0008 to 0.0019 % rms. The found doublet lies 22 to 29 % below the cascode load's pole of equations 3 and 4. The load node and the cascode node have their poles near the same frequency (both near 0.9 GHz at tt), and Fig. 3, whose load is frequency-independent, can't show how they interact. The doublet is printed and held to no limit.
