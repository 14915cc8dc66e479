# Near-Nyquist record

Near Nyquist the sampling network used to produce the stage's largest spur (design review, findings R5-3 and R7-2). The R_on of each sampling gate followed the input level, so the RC into Cs or Cf became a delay that depended on the level. In a differential sample that delay goes with R_on(0.9 V + u) + R_on(0.9 V - u), and with plain lvt gates it peaked at mid-scale, where both devices are weak, and gave a third harmonic that grew with the input's slope. Each input now drives its two sampling gates through one clock-boosted NMOS gate (circuits/boost.spice), which holds the NMOS about 0.8 vdd above the input through phi1, and the PMOS halves stay as they were. We measure the result with a coherent sine through the whole stage on the transistors. The bench is kept out of CI.

## Bench

The deck (benches/nyquist.sp) is the function bench with another input. After reset and the trim search through d_cosim, a sine of 23 cycles in 48 conversions (11.98 MHz at 25 MS/s) and 0.78 V peak differential drives the stage through the bench's 50 ohm source resistors. It starts at zero phase in phi2, two conversions ahead of the record.

The post script (measure/nyquist.py) takes the first 48 conversions whose phi1e edge lies at least one clock period after the input leaves zero. Each sample is reconstructed as (vres + d vref)/2 at the phi2e edge, without quantisation, and measure/fft.py gives its spectrum. With 23 cycles in 48 samples HD3 lands in bin 21 and HD2 in bin 2. A record that is not coherent within 0.001 cycles (from a sine fit with free frequency and the harmonics up to the seventh) gives no figure, and neither does a missing or short waveform.

The aperture delay comes from the phase of the tone. The reconstructed samples, placed at the phi1e falling edges (50 % at the stage's pin), and the input at the stage's pins are each fitted with a sine at the tone's frequency, and the difference of the two phases over 2 pi f is the delay. A positive delay means that the stage samples after the edge.

| Figure | Meaning |
|---|---|
| sfdr_db | tone over the largest other bin, DC excluded |
| hd2_dbc, hd3_dbc | second and third harmonic, at their aliased bins, against the tone |
| sndr_db | tone over the sum of all other bins, DC excluded |
| aperture_ns | sampling instant after the phi1e falling edge, from the fitted phase |

`make nyquist` runs the bench at the five corners through tools/nyquist.toml, five runs at once, and prints SFDR, HD3 and the aperture delay of each corner. The whole log goes to build/nyquist.log.

## Results

The aim is HD3 at -60 dBc or better at every corner, and the budget -54 dBc. The record is `make nyquist` on commit 1d7067d, with the boosted sampling gates and the comparators' strobe after the top plates open. It took 16 minutes of wall time beside other runs. HD3 is the largest spur at every corner.

| Corner | SFDR | HD3 | HD2 | SNDR | Aperture delay |
|---|---|---|---|---|---|
| tt | 73.66 dB | -73.66 dBc | -95.93 dBc | 70.86 dB | +0.047 ns |
| ss_hot | 82.50 dB | -82.50 dBc | -89.55 dBc | 77.25 dB | -0.157 ns |
| ss_cold | 73.79 dB | -73.79 dBc | -89.86 dBc | 69.02 dB | -0.230 ns |
| ff_cold | 66.41 dB | -66.41 dBc | -90.66 dBc | 63.57 dB | +0.095 ns |
| ff_hot | 61.26 dB | -61.26 dBc | -92.86 dBc | 59.89 dB | +0.107 ns |

With the boosted gates HD3 improved by 13 to 27 dB at tt and the slow corners. It is now largest at ff_hot and ff_cold. The stage model, which holds the OTA's gain across the output span beside the sampling delay, gives -62.3 and -64.9 dBc there at the same tone (doc/model.md).

The plain 4/28 um gates with their dummy pairs, on commit a055f3f (`make nyquist` at tt, ss_hot and ff_hot, and a separate run at ss_cold), gave these figures:

| Corner | SFDR | HD3 | Aperture delay |
|---|---|---|---|
| tt | 60.96 dB | -60.96 dBc | -0.013 ns |
| ss_hot | 55.92 dB | -55.92 dBc | -0.263 ns |
| ss_cold | 46.76 dB | -46.76 dBc | -0.38 ns |
| ff_cold | not run | | |
| ff_hot | 60.77 dB | -60.77 dBc | +0.062 ns |

## Sampling gates

The switch bench (benches/switch.sp) runs the booster and the two sampling gates that it drives in the array at steady input levels, with control edges in the array's order, and reads R_on 12 ns into the second phase. The sampling_ron_spread row holds the spread of R_on(0.9 V + u) + R_on(0.9 V - u) over u from 0 to 0.4 V to 150 ohm. Against the plain gates, whose spread came from a DC sweep of the gate in a scratch copy of the bench (doc/failures/sampling-gates-phi2-edge.md, the record before this one), the boosted gate gives:

| Corner | Plain 2/10 um | Plain 4/28 um | Boosted, 4/28 um | Boosted, largest R_on |
|---|---|---|---|---|
| tt | 410 ohm | 141 ohm | 15 ohm | 218 ohm |
| ss_hot | 970 ohm | 277 ohm | 30 ohm | 308 ohm |
| ss_cold | 2665 ohm | 861 ohm | 28 ohm | 221 ohm |
| ff_cold | 99 ohm | 37 ohm | 11 ohm | 162 ohm |
| ff_hot | 292 ohm | 96 ohm | 22 ohm | 229 ohm |

The boosted figures are the README's sign-off run's (commit ad64e13). The boosted NMOS's R_on rises with the input through its body effect and the PMOS's falls, so the two nearly cancel in the sum.

The booster's gate rises only as fast as its capacitor's bottom plate follows the input, so a sampling gate whose bottom plate starts phi1 at the opposite extreme (a Cs plate at VREFN after d = -1, a Cf plate at the last residue) never sees more than 1.56 V. The settle bench reads the worst gate-to-source or gate-to-drain voltage of every device in the stage's two boosters and the next stage's two, over full-scale samples of alternating sign, and the gate_stress row holds it to 1.95 V. How the booster's control edges were ordered to stay inside it at ff_cold is in doc/failures/booster-turn-on-stress.md. The NMOS dummies that the plain gates needed are gone (doc/failures/booster-nmos-dummies.md).

## Aperture delay

The fitted delay is -0.23 to +0.11 ns over the corners: at the slow corners the stage holds the input as it was before the phi1e edge at its pin, because the charge on Cs and Cf lags the input by about R_on (Cs or Cf). The top plates open 0.3 to 0.5 ns after the edge. The stage model takes its aperture and level-dependent delay from a block run of the input network instead (doc/model.md), which puts the aperture at the pins within 10 ps of this fit at tt and within 3 ps at the other corners.
