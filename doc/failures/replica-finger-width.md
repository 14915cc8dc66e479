# Output common mode after fingering the OTA

Drawing the OTA needs its devices in fingers (9.5 um for the PMOS load), while the load replicas in the bias stayed single 20 um devices. The narrower fingers carry a different current per um, so the open-loop output common mode on the ota_op bench rose from 0.894 V to 0.925 to 0.946 V, and the settle bench failed its output common-mode band (0.95 to 0.97 V at 108.5 ns) at tt, ff_cold and ff_hot.

Fix: the load replicas xm7r and xm7c are 21 um in two 10.5 um fingers, which puts the ota_op bench's output common mode at 0.893 to 0.913 V over the five corners (20 um in two fingers gave up to 0.931 V, 22 um down to 0.882 V).
