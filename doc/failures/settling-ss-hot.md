# Settling over 16 ns at ss_hot

The 400 uA OTA settled the 0.8 V step in 16.17 ns at ss_hot (settle bench, limit 16 ns), with 10.9 ns at typical. The loop crossed over near 106 MHz because the OTA's own output capacitance was about 320 fF a side, most of it the W = 200 um PMOS cascode and the 80 fF CMFB sense capacitors.

Fix: the tail went to 500 uA, the PMOS cascode to W = 150 um at L = 0.35 um and the CMFB sense capacitors to two MIM units. ss_hot then settled in 13.6 ns.
