# CMFB amplifier integrating its own offset through phi1

With the error amplifier driving the load gates in both phases, one of 8 mismatch samples of the gain bench at ff_hot started its first phi2 with the output common mode at 0.967 V, outside the bench's 50 mV band, and took five cycles to come back. The nominal run started 21 mV high, and the offset bench at tt put the output common mode 11 mV low in one of four samples after the trim.

Cause: the output reset holds the outputs at VCM in phi1, so the amplifier sees only its own offset for half of each cycle. In a bench that starts from an operating point in phi1 it has had all the time it needs to drive the load gates by its gain times that offset. In steady operation the offset is integrated in phi1 and cancelled in phi2, which moves the output common mode in phi2 by about 2.2 times the offset.

Fix: the amplifier drives the load gates in phi2 only, through a minimum switch, and the compensation capacitor holds them in phi1 while the amplifier's output is parked on its mirror node. The input pair went from 4/1 to 8/2 um for matching. The starting error at ff_hot fell to 17 mV with no mismatch. The hold made start-up slewing slower (957 ns at ss_cold with 2 pF), so the compensation went to 1 pF with the same 10 kohm: 637 ns, and 60 to 75 degrees of common-mode margin.
