# The module's in-stage crossover and margin

The transfer-function module put the stage's loop crossover at 269 MHz at tt with one unit of C_U, 2.3 times the 115.7 MHz of the loop bench in the C_U sweep (doc/cu_sweep.md, commit a055f3f), and had the margin rise with C_U for the wrong reason. gm1 was not the cause: 4.26 mS at the operating point against 4.24 mS from the held-node admittances. The module's loop is beta gm1 over the output's effective capacitance, and two of its inputs were planned figures:

- Load. The module took 660 fF of next stage plus 129 fF of OTA output, about 0.97 pF with Cf in series, where the loop sees about 2.0 pF at tt: the next stage's array through its sampling gates (1.01 pF), the Cf bottom plate with its sampling gate, dummies and feedback switch (0.20 pF), the resets, CMFB sense, sub-ADC and wires (0.37 pF), the OTA's own output (0.20 pF) and Cf in series with the summing node (0.20 pF). That is a factor of 2.0.
- beta. The summing node carries 130 fF of gate and 25 fF of gate-drain coupling (92 and 4 fF planned) besides the array and the top-plate switch, so beta is 0.365 and not 0.405, a factor of 1.1.

Attempts, each on the pz bench's values of the schematic OTA at tt and ss_hot (the sweep ran on the schematic) against the sweep's ten points:

1. The stage's load as measured by the pz bench at 1 MHz, pure capacitance: crossover within 1 to 8 %, margin 2.6 to 3.0 degrees low at tt and 5.6 degrees low at ss_hot, slopes of the right sign.
2. The stage beyond the array as a fitted rational two-port, held at the product's array for every C_U: margin within 1.8 degrees, but falling by 0.7 degrees over four units at ss_hot where the bench's rises by 1.9.
3. The feedback switch (93 ohm at tt, 158 ohm at ss_hot, measured with Cf's bottom plate held) and the next stage as a direct capacitance and two capacitances behind resistances (fitted to its own admittance), with the array and the next stage's Cf growing with C_U behind the same switches: crossover within 4.7 % at tt and 4.1 % at ss_hot, margin within 0.4 and 0.8 degrees, both slopes of the bench's sign.

The third is in model/ota_tf.py. In it the next stage behind its sampling gates buys 4.3 degrees of margin at tt and 7.0 at ss_hot, and the feedback switch costs 1.4 and 2.2 degrees, which a purely capacitive load leaves out.
