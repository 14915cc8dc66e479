# C_U sweep

`make cu-sweep` (tools/cu_sweep.py) copies the tree once for each C_U of 0 to 4 units a side, regenerates the array in each copy with `tools/gen_mdac.py --cu-units N` so that Cd = C_U and Cf = Cs + 2 C_U hold exactly (at zero, Cf = Cs and Cd = 0), sets the OTA's C_U pair to N units, and runs the loop and settle benches at tt and ss_hot. It reads Cgd1 of the product's input device from the ota_op bench at all five corners. Every run is on the schematic OTA (`--schematic`), because the drawn OTA has one C_U unit.

The table below is from `make cu-sweep` on commit a055f3f, with the CMFB's error amplifier and the 4/28 um sampling gates, 296 s of wall time on 8 cores beside a 64-sample offset run.

| C_U units | C_U fF (nominal) | corner | beta | crossover MHz | phase margin deg | settle ns |
|---|---|---|---|---|---|---|
| 0 | 0.0 | tt | 0.3615 | 126.6 | 83.8 | 10.41 |
| 0 | 0.0 | ss_hot | 0.3784 | 107.3 | 87.3 | 12.21 |
| 1 | 22.4 | tt | 0.3511 | 115.7 | 84.3 | 10.86 |
| 1 | 22.4 | ss_hot | 0.3656 | 97.0 | 87.7 | 13.11 |
| 2 | 44.8 | tt | 0.3428 | 106.7 | 84.9 | 11.38 |
| 2 | 44.8 | ss_hot | 0.3552 | 88.6 | 88.1 | 14.01 |
| 3 | 67.2 | tt | 0.3358 | 99.1 | 85.4 | 11.95 |
| 3 | 67.2 | ss_hot | 0.3467 | 81.8 | 88.6 | 14.90 |
| 4 | 89.6 | tt | 0.3300 | 92.7 | 85.9 | 12.56 |
| 4 | 89.6 | ss_hot | 0.3397 | 76.0 | 89.2 | 15.90 |

| corner | Cgd1 fF | 2 Cgd1 fF |
|---|---|---|
| tt | 4.14 | 8.29 |
| ss_hot | 3.55 | 7.11 |
| ss_cold | 2.50 | 5.01 |
| ff_cold | 5.58 | 11.16 |
| ff_hot | 8.13 | 16.27 |

## Reading

- One unit lowers the crossover by 8.6 % at tt and 9.6 % at ss_hot against the rebalanced array without C_U, and costs 0.45 and 0.90 ns of settling. The phase margin moves by +0.5 and +0.4 degrees.
- Each further unit costs about the same, so at this feedback factor C_U buys no phase worth its loss of beta.
- The OTA's own zero, gm1/(C_U - Cgd1), was taken to stay in the left half plane for C_U above Cgd1, with a margin of two, and 2 Cgd1 from the operating point is largest at ff_hot (16.27 fF, table above), under one unit. The pz bench shows that this rule does not hold. The input device's drain carries a share of its channel charge, so the gate couples to the cascode node through about 60 fF at tt, and with one unit the OTA's zero pair lies in the right half plane (3.13 +- 1.68j GHz at tt, doc/pz.md). Moving it to the left half plane with the same margin would take about six units, and four units already settle in 15.9 ns at ss_hot here. We keep one unit, because the zero pair lies 25 to 31 times above the loop crossover and the loop bench's margin is measured with it.
- Against the sweep on the passive CMFB and the 2/10 um sampling gates (commit ee82c05 and the change that drew the OTA), every crossover is 12 to 18 % lower, every settling time 0.2 to 1.5 ns longer and every margin 2 to 4 degrees lower. The wider sampling gates put their junctions on the Cf bottom plates, which sit on the outputs in phi2. The ranking of the C_U points is unchanged.

The transfer-function module follows the sweep. Fed with the pz bench's values of the schematic OTA at tt and ss_hot (tests/cases/pz_schematic_tt.txt and pz_schematic_ss_hot.txt, commit 2db294d), it gives the crossovers and margins below, within 4.7 % and 0.8 degrees of the bench, with both slopes of the bench's sign, and tests/test_ota_tf.py holds it to 10 % and 3 degrees. It used to put the crossover at 269 MHz at tt, 2.3 times the bench's, because it took a planned load of about 0.97 pF where the loop sees about 2.0 pF, and a planned gate capacitance that gave a beta of 0.405 (doc/failures/tf-model-crossover.md). The channel-charge coupling that puts the OTA's zero pair in the right half plane is in doc/failures/tf-model-zero-pair.md.

| C_U units | corner | module beta | module crossover MHz | bench crossover MHz | module margin deg | bench margin deg |
|---|---|---|---|---|---|---|
| 0 | tt | 0.378 | 132.5 | 126.6 | 83.9 | 83.8 |
| 0 | ss_hot | 0.393 | 111.7 | 107.3 | 86.5 | 87.3 |
| 1 | tt | 0.365 | 119.1 | 115.7 | 84.6 | 84.3 |
| 1 | ss_hot | 0.378 | 99.4 | 97.0 | 87.2 | 87.7 |
| 2 | tt | 0.354 | 108.3 | 106.7 | 85.3 | 84.9 |
| 2 | ss_hot | 0.365 | 89.6 | 88.6 | 87.7 | 88.1 |
| 3 | tt | 0.346 | 99.3 | 99.1 | 85.8 | 85.4 |
| 3 | ss_hot | 0.355 | 81.6 | 81.8 | 88.1 | 88.6 |
| 4 | tt | 0.339 | 91.7 | 92.7 | 86.2 | 85.9 |
| 4 | ss_hot | 0.347 | 74.9 | 76.0 | 88.4 | 89.2 |
