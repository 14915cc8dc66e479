# Wider sampling gates and the output at the phi2 edge

The near-Nyquist record (`make nyquist`) on the sampling gates of 2/10 um gave HD3 of -55.04 dBc at tt, -46.90 dBc at ss_hot and -57.21 dBc at ff_hot, against an aim of -54 dBc. A DC sweep of the gate at ss_hot puts the cause in the sum R_on(0.9 V + u) + R_on(0.9 V - u), which is what the differential sample sees. It varies by 970 ohm over u up to 0.39 V, and HD3 at the three corners follows that variation within about 1 dB.

The first attempt widened both sampling gates of each side to 4/28 um, which brings the variation at ss_hot down to 277 ohm. samp_enb got its own 2/4 um inverter for the 112 um of PMOS gate, behind a minimum inverter that keeps the bottom plates opening 0.8 to 1.2 ns after phi1e, as before.

| Figure | 2/10 um | 4/28 um | Limit or aim |
|---|---|---|---|
| HD3 at tt | -55.04 dBc | -61.11 dBc | -54 dBc |
| HD3 at ss_hot | -46.90 dBc | -56.08 dBc | -54 dBc |
| HD3 at ff_hot | -57.21 dBc | -60.91 dBc | -54 dBc |
| Output at the phi2 edge, worst (ss_cold) | 4.4 mV | 10.9 mV | 5 mV |
| Settling at ss_hot | 13.0 ns | 13.1 ns | 16 ns |

HD3 met its aim, but the output at the phi2 edge went to 10.9 mV at ss_cold (5.7 mV at tt, 8.1 at ss_hot, 3.9 at ff_cold, 5.3 at ff_hot). When the bottom plates open, the channel charge of the gates is left on them. It follows the input level, and with the top plates already floating it moves the summing nodes differentially before phi2. The OTA drives that into the output reset.

Three changes were then run on the settle bench at ss_cold alone:

- 3/20 um gates with the same drivers: 10.3 mV.
- 4/28 um gates with samp_enb's inverter at 1/2 um, so that the slower edge sends more of the charge back into the source: 7.5 mV.
- 4/28 um gates with a half-size dummy pair (2/14 um, shorted, on the enables of opposite sense) on every bottom plate: 3.7 mV.

The dummies are the second attempt and are in the netlist. doc/nyquist.md has its figures.
