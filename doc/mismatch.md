# Mismatch

## Offset sweep

`make offset64` runs the offset bench with 64 fixed-seed mismatch samples, with the OTA extracted. Each sample resets the stage, runs the trim search through d_cosim and reads the residue at zero input before and after the trim. The post script also prints the output common mode and the summing nodes against VCMI at the last conversion after the trim (vocm_v, vicm_offset_mv). The tt column is from `OFFSET64_CORNERS=tt make offset64` on commit b70ad4c, which holds the CMFB's error amplifier and the 4/28 um sampling gates. The ss_hot column is from 16 samples on the same circuits, `signoff sim signoff/ronresidue.toml offset --corner ss_hot --samples 16 -j 4 --out build/offset16_ss_hot`. Both runs hold sample 12, which had failed at both corners before. The two runs shared the 8 cores with each other, the near-Nyquist record, the C_U sweep and the crossings, and took 66 and 35 minutes of wall time.

| Figure | Limit or aim | tt, 64 samples | ss_hot, 16 samples |
|---|---|---|---|
| Samples with figures | all | 64 | 16 |
| Offset after trim, worst | 1.5 mV | 0.72 mV | 0.54 mV |
| Offset after trim, mean and sigma | | 0.26 and 0.17 mV | 0.29 and 0.19 mV |
| Offset before trim (magnitude), worst | reported | 8.39 mV | 3.40 mV |
| Offset before trim (magnitude), mean and sigma | | 1.89 and 1.47 mV | 1.53 and 1.07 mV |
| Trim search, reset to done | 40 cycles | 34 in every sample | 34 in every sample |
| Final trim code | | 6 to 20 | 13 to 19 |
| Output common mode after the trim | VCM +- 15 mV (aim) | 0.8846 to 0.9038 V | 0.8840 to 0.9035 V |
| Output common mode, mean and sigma | | 0.8963 and 0.0044 V | 0.8963 and 0.0048 V |
| Summing nodes against VCMI after the trim | 20 mV (bench band) | -8.7 to +0.0 mV | -8.7 to +0.3 mV |

Mean and sigma are over the samples' printed figures. Every sample gave its figures, and the summing nodes stayed within 8.7 mV of VCMI, against the 21 to 22.5 mV of sample 12 with the passive CMFB. The largest raw offset (8.39 mV, tt sample 44) was trimmed to 0.30 mV at code 6, so no sample needed an end code.

The output common mode misses the aim of 15 mV by 0.4 mV at tt (sample 32, 0.8846 V) and by 1.0 mV at ss_hot (sample 12, 0.8840 V). With the passive CMFB it spread from 0.855 to 0.935 V over the 64 samples at tt. What is left is a mean of -3.7 mV and a sigma of 4.4 to 4.8 mV. The loop holds the sense node at VCM to within the amplifier's input offset, so we expect the sigma to come mostly from the amplifier's pair and mirror, but the contributions were not separated by simulation. The record of the three CMFB designs is in doc/failures (cmfb-passive-return-ratio.md, cmfb-offset-in-phi1.md), and the aim stays on signoff/pending as output_cm_mismatch.

The tt sweep was run again on commit 8a2f10d, whose trim logic captures cmp in a flop of its own and acts on it a cycle later (`signoff sim signoff/ronresidue.toml offset --corner tt --samples 64 -j 3 --out build/offset64_tt`, 108 minutes of wall time beside other runs). Every sample gave its figures. The trimmed offset was 0.7245 mV at worst (sample 53), with a mean of 0.26 mV and a sigma of 0.17 mV, the raw offset 8.39 mV at worst (sample 44, trimmed to 0.30 mV at code 6), the codes 6 to 20, 34 cycles in every sample, and the output common mode 0.8846 to 0.9038 V. These are the figures of the b70ad4c run to the last digit printed here, and the datasheet's offset curve is drawn from this run.

The earlier sweep on the passive CMFB (commit d8f51b7) gave 63 of 64 samples with figures at both corners, offsets after trim of 0.56 mV (tt) and 0.68 mV (ss_hot) at worst, and an output common mode of 0.858 to 0.935 V (tt) and 0.855 to 0.931 V (ss_hot).

## Comparator offset

The comparator_offset row runs one StrongARM with its threshold pair in 16 fixed-seed mismatch samples at tt and finds each sample's offset at the +0.2 V threshold by a 12-step binary search. In the sign-off run of the README (clean clone of commit ef52209) the mean +-3 sigma was -24.8 to +24.3 mV, inside +-30 mV. The shift that the kickback into the threshold ladder adds in the sub-ADC is not in that figure.
