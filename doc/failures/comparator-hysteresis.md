# Comparator hysteresis and threshold shift

A NAND latch loaded directly on the StrongARM outputs gave 11 mV of hysteresis, because its input capacitance depends on the state it holds. Inverters now sit between the StrongARM and a NOR latch, and the offset sweeps agree to the sweep step in both directions.

With 7 kohm ladder taps the comparator kickback moved the thresholds by more than 120 mV, because on each side one threshold device sits at 1.0 V and the other at 0.8 V and their gate charges differ. Each tap now has a 1.8 pF MIM capacitor, and inputs and thresholds pass through equal series switches. The remaining shift is about 7.5 mV at typical.
