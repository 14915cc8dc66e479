# CMFB loop crossing over too high

The first error amplifier (4/1 um devices, 10 uA, 1 pF from its output to vdd) gave 37 to 49 dB of return ratio but crossed over at 10 to 15 MHz with 30 to 59 degrees of margin (loop bench, schematic OTA, ss_cold worst). The OTA's own common-mode path already lags 20 to 45 degrees at a few MHz, so a dominant pole alone needed either a crossover near 3 MHz, which left ff_hot near 20 dB at 100 kHz, or several pF.

Attempts on the loop bench at the five corners:

1. 2 pF, then 3.2 pF with 40 % of the current: 46 degrees at ss_cold and 27 dB at ff_hot, and a slower slew into the larger capacitor.
2. Longer input and mirror devices for less gm per current: the amplifier's gain fell, and its systematic offset put the output common mode 32 to 43 mV high at ss_cold and ff_hot, out of the bench's band.
3. A 10 kohm resistor in series with a 2 pF compensation capacitor, which puts a zero near 8 MHz, below the crossover: 73 to 94 degrees, single crossing, with the return ratio unchanged.

The third is in the netlist, with the capacitor later cut to 1 pF for start-up and the zero moved to about 16 MHz (cmfb-offset-in-phi1.md).
