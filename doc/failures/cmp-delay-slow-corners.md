# Calibration decision later than 1.0 ns at the slow corners

The sub-ADC bench measures the calibration decision from the phi2 fall to cmp at 5 mV on the OTA outputs, and the cmp_delay row holds it to 1.0 ns so that the logic, which samples cmp 1.5 ns after that fall, keeps half a nanosecond for its capture flop. On commit 0087232 the worse edge (cmp rising) took 0.86 ns at tt, 1.14 ns at ss_hot, 1.18 ns at ss_cold, 0.67 ns at ff_cold and 0.78 ns at ff_hot, so the row is missed at both slow corners.

A one-off copy of the bench that also timed the inner nodes at ss_cold (not a project bench) split the 1.18 ns as follows:

| Stage | Delay |
|---|---|
| clock select and two inverters to the comparator clock | 0.23 ns |
| StrongARM regeneration to its sense inverters at 5 mV | 0.53 ns |
| NOR set-reset latch | 0.19 ns |
| output inverter (qb) | 0.09 ns |
| cmp inverter | 0.14 ns |

The gates after the StrongARM take 0.42 ns, more than the 0.18 ns by which the row is missed. Taking cmp from the latch through one inverter sized for the cmp wire would save one of those stages. No change to the sub-ADC has been tried yet, so the row stays open. The trim logic's constraint uses the measured 1.18 ns, and the routed logic meets setup with it (flow bench, commit ee41c6c).

## Attempts

Three changes were tried on the sub-ADC bench at ss_cold, ss_hot and tt (commit cfd294c, one run each, `signoff sim signoff/ronresidue.toml subadc`). None reached 1.0 ns, and the netlists were left as they were.

| Attempt | ss_cold | ss_hot | tt |
|---|---|---|---|
| netlist as committed | 1.177 ns | 1.143 ns | 0.863 ns |
| 1. cmp taken from the low comparator's q output, the cmp inverter removed | 1.095 ns | 1.084 ns | 0.809 ns |
| 2. as 1, with the latch's PMOS pairs doubled (1.68 um) and the output inverters 1.5 times wider | 1.071 ns | 1.078 ns | 0.810 ns |
| 3. as 1, with the middle inverter of both comparator clock chains doubled (1.68/0.84 um) | 1.079 ns | 1.062 ns | 0.802 ns |

Removing a gate stage moved the rising edge of cmp by about 0.2 ns, but the falling edge then set the figure, and the later changes took only 10 to 30 ps off it. What is left is the StrongARM's regeneration at 5 mV (about 0.53 ns) and the clock select, so meeting 1.0 ns at the slow corners needs a faster comparator, which would be a new comparator design with its offset and kickback rows run again. The row stays open at the committed netlist's 1.18 ns; the best figure of the three attempts was 1.06 ns. The logic does not depend on it, because cmp goes straight into a flop and the flow's setup slack with the measured 1.18 ns is 0.42 ns.
