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
