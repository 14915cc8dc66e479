# C_U sweep

`make cu-sweep` (tools/cu_sweep.py) copies the tree once for each C_U of 0 to 4 units a side, regenerates the array in each copy with `tools/gen_mdac.py --cu-units N` so that Cd = C_U and Cf = Cs + 2 C_U hold exactly (at zero, Cf = Cs and Cd = 0), sets the OTA's C_U pair to N units, and runs the loop and settle benches at tt and ss_hot. It reads Cgd1 of the product's input device from the ota_op bench at all five corners. Every run is on the schematic OTA (`--schematic`), because the drawn OTA has one C_U unit.

The table below is from `make cu-sweep` on the working tree of the change that drew the OTA (based on commit ee82c05), 316 s of wall time on 8 cores.

| C_U units | C_U fF (nominal) | corner | beta | crossover MHz | phase margin deg | settle ns |
|---|---|---|---|---|---|---|
| 0 | 0.0 | tt | 0.3608 | 147.2 | 86.1 | 8.93 |
| 0 | 0.0 | ss_hot | 0.3779 | 130.2 | 91.4 | 11.52 |
| 1 | 22.4 | tt | 0.3506 | 133.4 | 86.8 | 9.62 |
| 1 | 22.4 | ss_hot | 0.3652 | 116.2 | 91.7 | 12.62 |
| 2 | 44.8 | tt | 0.3423 | 122.2 | 87.4 | 10.31 |
| 2 | 44.8 | ss_hot | 0.3549 | 105.2 | 92.2 | 13.62 |
| 3 | 67.2 | tt | 0.3355 | 112.8 | 88.1 | 11.02 |
| 3 | 67.2 | ss_hot | 0.3465 | 96.4 | 92.8 | 14.71 |
| 4 | 89.6 | tt | 0.3297 | 104.9 | 88.7 | 11.71 |
| 4 | 89.6 | ss_hot | 0.3395 | 89.1 | 93.3 | 15.72 |

| corner | Cgd1 fF | 2 Cgd1 fF |
|---|---|---|
| tt | 4.14 | 8.29 |
| ss_hot | 3.56 | 7.11 |
| ss_cold | 2.51 | 5.01 |
| ff_cold | 5.58 | 11.16 |
| ff_hot | 8.13 | 16.25 |

## Reading

- One unit lowers the crossover by 9.4 % at tt and 10.8 % at ss_hot against the rebalanced array without C_U, and costs 0.69 and 1.10 ns of settling. The phase margin moves by +0.7 and +0.3 degrees.
- Each further unit costs about the same, so at this feedback factor C_U buys no phase worth its loss of beta.
- The OTA's own zero, gm1/(C_U - Cgd1), stays in the left half plane only for C_U above Cgd1, and we want a margin of two. 2 Cgd1 is largest at ff_hot (16.25 fF), and one unit is 18.9 fF at the low capacitor corner, so one unit is the smallest C_U that keeps the zero in the left half plane with that margin at every corner.

The transfer-function model (`make cu-choice`, model/ota_tf.py on the ota_op bench at tt) puts the in-stage crossover at 269 MHz at tt, 2.0 times the 133.4 MHz of the one-unit point above, and has its margin rise with C_U. Its agreement with this sweep comes with the stage model.
