# Mismatch

## Offset sweep

`make offset64` runs the offset bench with 64 fixed-seed mismatch samples at tt and at ss_hot, with the OTA extracted. Each sample resets the stage, runs the trim search through d_cosim and reads the residue at zero input before and after the trim. The tt run is from `make offset64` on the circuits and benches of commit d8f51b7; that target then stopped at the tt failure below, so the ss_hot run is its second command run on its own, `signoff sim signoff/ronresidue.toml offset --corner ss_hot --samples 64 --out build/offset64_ss_hot`, on the same circuits. The target now runs both corners before it fails. Each corner took 45 to 50 minutes of wall time on 8 cores beside other runs.

| Figure | Limit | tt | ss_hot |
|---|---|---|---|
| Samples with figures | 64 | 63 | 63 |
| Offset after trim, worst | 1.5 mV | 0.56 mV | 0.68 mV |
| Offset after trim, mean and sigma | | 0.22 and 0.16 mV | 0.26 and 0.17 mV |
| Offset before trim (magnitude), worst | reported | 6.10 mV | 5.90 mV |
| Offset before trim (magnitude), mean and sigma | | 1.85 and 1.39 mV | 1.79 and 1.34 mV |
| Trim search, reset to done | 40 cycles | 34 in every sample | 34 in every sample |
| Final trim code | | 8 to 21 | 9 to 20 |
| Output common mode in phi2 after the trim | | 0.858 to 0.935 V | 0.855 to 0.931 V |
| Summing nodes against VCMI in phi2 after the trim | 20 mV (bench band) | -21.3 to +12.9 mV | -22.5 to +11.7 mV |

Mean and sigma are over the figures that the 63 samples printed, and the common modes were read from each sample's waveform at 1.589 us, the instant at which the failing sample left its band. The largest raw offset (6.1 mV) sits inside the trim range (16.6 mV from code 0 to 31 at the smallest corner, about +-8.3 mV), and no sample ended at code 0 or 31.

Sample 12 failed at both corners. After the trim its summing nodes sat 21.3 mV (tt) and 22.5 mV (ss_hot) below VCMI in phi2, outside the offset bench's 20 mV band, so its post script stopped without figures. Its raw offset was 2.50 mV at tt. The output common mode of that sample was 0.85 V, and the summing nodes follow the output common mode through Cf. The cause is the CMFB's low return ratio in phi2, which leaves most of the output common mode to the load and tail currents that mismatch moves (doc/failures/output-cm-under-mismatch.md). It is listed on signoff/pending as output_cm_mismatch.

## Comparator offset

The comparator_offset row runs one StrongARM with its threshold pair in 16 fixed-seed mismatch samples at tt and finds each sample's offset at the +0.2 V threshold by a 12-step binary search. In the sign-off run of the README (clean clone of commit 24e40d7) the mean +-3 sigma was -24.8 to +24.3 mV, inside +-30 mV. The shift that the kickback into the threshold ladder adds in the sub-ADC is not in that figure.
