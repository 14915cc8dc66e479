# Mismatch

## Offset sweep

`make offset64` runs the offset bench with 64 fixed-seed mismatch samples, with the OTA extracted. Each sample resets the stage, runs the trim search through d_cosim and reads the residue at zero input before and after the trim. The post script also prints the output common mode and the summing nodes against VCMI at the last conversion after the trim (vocm_v, vicm_offset_mv).

The record below is on commit 35ed820, which holds the boosted sampling gates, the comparators' strobe after the top plates and the offset deck on KLU: `signoff sim signoff/ronresidue.toml offset --corner tt --samples 64 -j 5 --out build/offset64_tt`, then the same at ss_hot with 16 samples (`--out build/offset16_ss_hot`). The two took 50 minutes of wall time and 233 minutes of CPU beside other runs. Commit 35ed820 did not land: the offset deck that ships does not select KLU, and the sweep has not been repeated on it.

| Figure | Limit or aim | tt, 64 samples | ss_hot, 16 samples |
|---|---|---|---|
| Samples with figures | all | 64 | 16 |
| Offset after trim, worst | 1.5 mV | 0.83 mV (sample 53) | 0.72 mV (sample 5) |
| Offset after trim, mean and sigma | | 0.25 and 0.17 mV | 0.35 and 0.19 mV |
| Offset before trim (magnitude), worst | reported | 8.33 mV (sample 44) | 3.41 mV (sample 4) |
| Offset before trim (magnitude), mean and sigma | | 1.92 and 1.46 mV | 1.58 and 1.03 mV |
| Trim search, reset to done | 40 cycles | 34 in every sample | 34 in every sample |
| Final trim code | | 6 to 20 | 13 to 19 |
| Output common mode after the trim | VCM +- 15 mV (aim) | 0.8872 to 0.9080 V | 0.8878 to 0.9087 V |
| Output common mode, mean and sigma | | 0.8997 and 0.0046 V | 0.9010 and 0.0051 V |
| Summing nodes against VCMI after the trim | 20 mV (bench band) | -8.0 to +1.5 mV | -6.9 to +2.8 mV |

Mean and sigma are over the samples' printed figures. Every sample gave its figures. The largest raw offset (8.33 mV, tt sample 44) was trimmed to 0.26 mV at code 6, so no sample needed an end code.

The output common mode now meets the aim of 15 mV at both corners. On commit b70ad4c, with the plain sampling gates and the comparators strobed at phi1e, it spread from 0.8846 to 0.9038 V at tt and from 0.8840 to 0.9035 V at ss_hot, with a mean of 0.8963 V. The sigma is about the same (4.4 to 4.8 mV then), and the mean has moved to within 1 mV of VCM. The loop holds the sense node at VCM to within the amplifier's input offset, so we expect the sigma to come mostly from the amplifier's pair and mirror, but the contributions were not separated by simulation. The record of the three CMFB designs is in doc/failures (cmfb-passive-return-ratio.md, cmfb-offset-in-phi1.md).

The same sweep on commit b70ad4c (plain sampling gates, strobe at phi1e) gave 0.72 mV after trim at worst at tt and 0.54 mV at ss_hot, 8.39 and 3.40 mV before trim, and codes 6 to 20 and 13 to 19. Its run on commit 8a2f10d, with the trim logic's capture flop, gave the same figures at tt. The earlier sweep on the passive CMFB (commit d8f51b7) gave 63 of 64 samples with figures at both corners, offsets after trim of 0.56 mV (tt) and 0.68 mV (ss_hot) at worst, and an output common mode of 0.858 to 0.935 V (tt) and 0.855 to 0.931 V (ss_hot).

## Comparator offset

The comparator_offset row runs one StrongARM with its threshold pair in 16 fixed-seed mismatch samples at tt and finds each sample's offset at the +0.2 V threshold by a 12-step binary search. In the sign-off run of the README (clean clone of commit ef52209) the mean +-3 sigma was -24.8 to +24.3 mV, inside +-30 mV. The shift that the kickback into the threshold ladder adds in the sub-ADC is not in that figure.
