# Kickback read on a ramp at ss_cold

With the kickback taken from the mean of a rising and a falling input (5e7 V/s differential) through each level, the stage model's gain error at ss_cold was -0.65 % against -0.26 % for the transistors, 0.39 points apart against the 0.15 allowed. The ramped runs gave 0.51 % less sampled charge between 0 and 0.17 V. A run of the same deck with 1e6 V/s ramps, outside the bench, gave 0.08 %. At ss_cold the comparators decide slowly, and near a threshold the fast ramp moves their input by tens of mV while they decide, so their kickback is not that of a steady level such as the gain bench holds.

Fix: the kickback is read at eight steady levels, and the delays from ramps through five levels that lie at least 0.1 V from a threshold. The model then gave -0.25 % at ss_cold, with 0.08 % less charge between 0 and 0.17 V.
