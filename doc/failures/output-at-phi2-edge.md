# Output moving before phi2

The settle bench read 16 to 40 mV of differential output at the phi2 edge (ss_cold worst), where the design review asks for 5 mV. The outputs moved in the 19.0 to 20.5 ns gap: with the top and bottom plates floating, the summing nodes drifted by up to 36 mV at tt and the OTA drove that current into the output reset, two 8/40 um gates to VCM.

Attempts, each on the settle bench at the four corners:

1. Reset gates to VCM at 16/80 um: 21 mV at ss_cold, so the figure scales with the reset's R_on.
2. Sampling switches at 2/10 um instead of 4/20 um: 22.5 mV at ss_cold, so charge from the sampling switches is not the driver. Kept, because it also lowered the gain error at ff_cold from -0.68 % to -0.61 % and the ss_hot settling to 13.3 ns.
3. A differential reset gate of 16/80 um between the outputs: 7.3 mV at ss_cold.
4. The differential gate at 32/160 um with the gates to VCM back at 8/40 um: 1.8 to 4.8 mV over the corners, with ss_hot settling at 14.1 ns.

The fourth is in the netlist. The margin at ss_cold is small (4.8 mV against 5), and mismatch samples of this figure have not been run.
