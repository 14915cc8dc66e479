# Settling budget

The settle bench alternates full-scale residues, and measure/settle_budget.py fits the slowest full-scale step of each corner from the bench's waveform:

- start: the time from phi2 to the start of slewing, where the output's slope over a 1 ns window first reaches 80 % of its peak. The window keeps the feedthrough jump at the phase start (about 0.1 V within 0.3 ns) out of the slew.
- slew: how long the windowed slope stays above 80 % of its peak, and that peak.
- linear: the time constant fitted to the error between 10 % and 1 % of the step.
- tail: the time constant fitted between 1 % and 0.1 % of the step. The final value is read 0.5 to 2.5 ns before phi2 falls, so a slow tail reads a few percent low.

The figures are from `make settle-budget` on the settle waveforms of the sign-off run named in the README's results table, with the OTA extracted. The crossover is the loop bench's in the same run.

| Corner | Start ns | Slew ns | Peak slope V/ns | Linear ns | Tail ns | 1/(2 pi fc) ns | Settling ns |
|---|---|---|---|---|---|---|---|
| tt | 1.23 | 2.20 | 0.225 | 1.42 | 2.04 | 1.46 | 11.20 |
| ss_hot | 1.62 | 2.30 | 0.187 | 1.91 | 2.03 | 1.75 | 13.59 |
| ss_cold | 1.51 | 2.30 | 0.195 | 1.66 | 2.15 | 1.24 | 12.39 |
| ff_cold | 1.01 | 2.00 | 0.256 | 1.18 | 2.16 | 1.28 | 10.10 |
| ff_hot | 1.24 | 1.70 | 0.230 | 1.62 | 2.02 | 1.72 | 11.93 |

At ss_hot the 13.6 ns splits into about 3.9 ns to the end of slewing, one time constant of 1.91 ns down to 1 % and a tail of 2.03 ns below it. The linear constant is within 10 % of 1/(2 pi fc) at tt, ss_hot, ff_cold and ff_hot, and 34 % slower at ss_cold.

A tail of 2.0 to 2.2 ns now follows at every corner. On commit 24e40d7 the tail equalled the linear constant (1.43 ns at tt, 1.34 ns at ff_cold). Two changes made it, in about equal parts, as the same fit on single-corner settle runs shows: the CMFB's error amplifier (tail 1.64 ns at tt and 1.68 ns at ff_cold with the 2/10 um sampling gates) and the wider sampling gates (1.67 and 1.69 ns with the passive CMFB). The common-mode loop crosses over at 10 to 20 MHz, so the output common mode settles over several ns after the step, which can reach the differential output through the gain at the swing's edge. The wider gates put their junctions on the outputs through the Cf bottom plates. Neither path was isolated further. The settling row keeps 2.4 ns at ss_hot. An ngspice .pz of the closed stage, which would name the tail's pole, did not finish within 5 minutes on the schematic, nor within 30 minutes on the loop bench's network with the extracted OTA at ss_hot (pending stage_pz).
