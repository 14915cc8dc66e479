# Near-Nyquist record

Near Nyquist the sampling network produces the stage's largest spur (design review, finding R5-3). The R_on of each sampling gate follows the input level, so the RC into Cs or Cf becomes a delay that depends on the level. In a differential sample that delay goes with R_on(0.9 V + u) + R_on(0.9 V - u), which peaks at mid-scale where both lvt devices are weak, and gives a third harmonic that grows with the input's slope. We measure it with a coherent sine through the whole stage on the transistors. The bench is kept out of CI.

## Bench

The deck (benches/nyquist.sp) is the function bench with another input. After reset and the trim search through d_cosim, a sine of 23 cycles in 48 conversions (11.98 MHz at 25 MS/s) and 0.78 V peak differential drives the stage through the bench's 50 ohm source resistors. It starts at zero phase in phi2, two conversions ahead of the record. One run takes 501 s at tt on one thread, and the three corners take about 9 minutes with three runs at once.

The post script (measure/nyquist.py) takes the first 48 conversions whose phi1e edge lies at least one clock period after the input leaves zero. Each sample is reconstructed as (vres + d vref)/2 at the phi2e edge, without quantisation, and measure/fft.py gives its spectrum. With 23 cycles in 48 samples HD3 lands in bin 21 and HD2 in bin 2. A record that is not coherent within 0.001 cycles (from a sine fit with free frequency and the harmonics up to the seventh) gives no figure, and neither does a missing or short waveform.

The aperture delay comes from the phase of the tone. The reconstructed samples, placed at the phi1e falling edges (50 % at the stage's pin), and the input at the stage's pins are each fitted with a sine at the tone's frequency, and the difference of the two phases over 2 pi f is the delay. A positive delay means that the stage samples after the edge.

| Figure | Meaning |
|---|---|
| sfdr_db | tone over the largest other bin, DC excluded |
| hd2_dbc, hd3_dbc | second and third harmonic, at their aliased bins, against the tone |
| sndr_db | tone over the sum of all other bins, DC excluded |
| aperture_ns | sampling instant after the phi1e falling edge, from the fitted phase |

`make nyquist` runs the bench at tt, ss_hot and ff_hot through tools/nyquist.toml and prints SFDR, HD3 and the aperture delay of each corner. The whole log goes to build/nyquist.log.

## Results

The aim is HD3 at -54 dBc or better at tt, ss_hot and ff_hot. The final run is `make nyquist` on commit a055f3f, with the sampling gates at 4/28 um, a 2/14 um dummy pair on every bottom plate and the CMFB with its error amplifier. HD3 is the largest spur at every corner.

| Corner | SFDR | HD3 | HD2 | SNDR | Aperture delay |
|---|---|---|---|---|---|
| tt | 60.96 dB | -60.96 dBc | -89.06 dBc | 60.74 dB | -0.013 ns |
| ss_hot | 55.92 dB | -55.92 dBc | -90.83 dBc | 55.72 dB | -0.263 ns |
| ff_hot | 60.77 dB | -60.77 dBc | -88.66 dBc | 59.39 dB | +0.062 ns |

The same command on commit fa2aa5d, with the same gates and the passive CMFB, gave HD3 within 0.1 dB of these figures and HD2 of -98.9 to -111.3 dBc.

The same command on commit b74cb16, with the former 2/10 um gates, gave these figures:

| Corner | SFDR | HD3 | HD2 | SNDR | Aperture delay |
|---|---|---|---|---|---|
| tt | 55.04 dB | -55.04 dBc | -94.99 dBc | 54.95 dB | -0.180 ns |
| ss_hot | 46.90 dB | -46.90 dBc | -104.25 dBc | 46.63 dB | -0.564 ns |
| ff_hot | 57.21 dB | -57.21 dBc | -99.32 dBc | 56.57 dB | -0.075 ns |

ss_cold is not among the record's corners, although the budget asks for HD3 at -54 dBc at every corner. The same bench at ss_cold (`signoff sim tools/nyquist.toml nyquist --corner ss_cold`) gave HD3 of -38.35 dBc with the 2/10 um gates (b74cb16) and -46.76 dBc with the final gates (fa2aa5d), HD3 again the largest spur, with aperture delays of -0.73 ns and -0.38 ns. There the lvt nfet is nearly off near 0.9 V, and the spread of R_on below is three times that at ss_hot. By the spread, the aim at ss_cold needs about twice the final gate width again. That width was not tried, because the worst mismatch sample of the gain error at ff_hot is already 0.023 points from its limit, so ss_cold remains open with two of its three attempts used.

## Sampling gates

A DC sweep of the transmission gate (the switch bench's method, 1 mV across the gate from 0.45 to 1.35 V, run in a scratch copy of the switch bench that is not part of the project) gives the spread of R_on(0.9 V + u) + R_on(0.9 V - u) over u from 0 to 0.39 V. Between corners, HD3 with the 2/10 um gates moved as 20 log of this spread within about 1 dB. The 4/28 um gates gained 9.0 dB at ss_hot against 10.9 dB from the spread.

| Corner | 2/10 um | 4/28 um |
|---|---|---|
| tt | 410 ohm | 141 ohm |
| ss_hot | 970 ohm | 277 ohm |
| ss_cold | 2665 ohm | 861 ohm |
| ff_hot | 292 ohm | 96 ohm |
| ff_cold | 99 ohm | 37 ohm |

More NMOS width moves the peak of R_on up the range and does not flatten the sum, so the PMOS was widened instead. At 4/28 um the channel charge left on the bottom plates moved the floating summing nodes before phi2, and the output at the phi2 edge reached 10.9 mV at ss_cold (doc/failures/sampling-gates-phi2-edge.md). A half-size dummy pair on each bottom plate, on the enables of opposite sense, takes that charge up. samp_enb and samp_en each have their own inverter behind a minimum delay inverter, so that the bottom plates still open 0.8 to 1.2 ns after phi1e, against 0.3 to 0.5 ns for the top plates and 2.3 to 2.5 ns for amp_en (ss_hot, ss_cold and ff_cold).

The other benches, each at the corners shown, with the 2/10 um gates (b74cb16) and the final gates:

| Figure | Limit | Corner | 2/10 um | 4/28 um with dummies |
|---|---|---|---|---|
| Settling | 16 ns | tt | 9.91 ns | 10.52 ns |
| | | ss_hot | 13.00 ns | 13.31 ns |
| | | ss_cold | 11.10 ns | 11.29 ns |
| | | ff_cold | 8.31 ns | 9.20 ns |
| | | ff_hot | 10.71 ns | 11.74 ns |
| Output at the phi2 edge | 5 mV | tt | 2.39 mV | 1.85 mV |
| | | ss_hot | 3.43 mV | 2.73 mV |
| | | ss_cold | 4.42 mV | 3.72 mV |
| | | ff_cold | 1.62 mV | 1.12 mV |
| | | ff_hot | 2.36 mV | 2.09 mV |
| Gain error | +-0.7 % | ff_hot | -0.590 % | -0.632 % |
| | | ff_cold | -0.404 % | -0.495 % |
| | | ss_hot | -0.357 % | -0.394 % |
| Reconstruction error | 1 LSB | tt | not run | 0.36 LSB |
| | | ss_hot | not run | 0.30 LSB |
| | | ff_hot | 0.47 LSB | 0.56 LSB |

The settle, gain and function figures are from `signoff sim signoff/ronresidue.toml BENCH` at the corners shown. Note that the wider gates cost 0.04 to 0.09 points of gain error, which left 0.07 points at ff_hot, and up to 1.0 ns of settling at ff_hot. With the CMFB amplifier added, the sign-off run of the README gives -0.620 % at ff_hot and -0.677 % in the worst of 8 mismatch samples there.

## Aperture delay

The fitted delay is negative at tt and ss_hot: the stage holds the input as it was before the phi1e edge at its pin. The top plates open 0.3 to 0.5 ns after the edge, but the charge on Cs and Cf lags the input by about R_on (Cs or Cf), so the instant that the samples represent lies earlier. With the 2/10 um gates the fit gives -0.56 ns at ss_hot to -0.07 ns at ff_hot, not the 0.6 to 1.07 ns after the edge that the design review states; that figure was not reproduced by this fit. The stage model takes its aperture and level-dependent delay from a block run of the input network instead (doc/model.md), which puts the aperture at the pins within 8 to 30 ps of this fit.
