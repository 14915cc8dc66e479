# Summing-node leakage in the capacitance deck

The capacitance deck first held the summing nodes at their phi2 voltage through 1 Gohm, as the loop bench does. In a scratch run with a top-plate switch ten times wider than the netlist's, at ff_hot, the summing nodes sat 75 mV below VCMI and the deck stopped on its common-mode check: at 100 C the switch's junctions leak about 75 pA, which 1 Gohm turns into 75 mV. The stage holds each phase for 18 ns, so the same leakage moves it by under 2 mV. Even with the netlist's switch the summing nodes sat 9 mV lower at ff_hot than with a stiffer path (0.686 against 0.695 V).

Attempts:

1. 1e9 H in place of 1 Gohm, open at the deck's 1 MHz: at ff_hot it worked, but at tt gmin and source stepping failed, the operating point fell back to a transient one, and the deck stopped on its common-mode check.
2. 1 Mohm: every corner converges. The .ac runs hold the summing nodes, so the current in 1 Mohm is in phase with the drive and leaves the imaginary part, from which the capacitances are read, as it is.

The second is in the deck. The total capacitance at ff_hot moved from 793.0 fF (1 Gohm) to 794.6 fF, and at tt from 888.98 to 888.90 fF.
