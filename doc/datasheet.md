# ronresidue datasheet

ronresidue is a self-calibrating 1.5-bit residue stage (MDAC) on SKY130, the first stage of an 8-bit, 25 MS/s pipelined ADC. It samples a differential input on the bottom plates of a MIM capacitor array, resolves it against +-Vref/4 with two StrongARM comparators, and amplifies the residue 2 vin - d Vref (d in -1, 0, +1) with a fully differential telescopic cascode OTA. It carries cross-coupled MIM capacitors C_U, one unit from each output to the opposite input device, meant to cancel the input's feedforward. With one unit the OTA's own zero pair still lies in the right half plane, 25 to 31 times above the loop crossover, because the input device's channel charge couples its gate to the cascode node through about 60 fF (pz bench, doc/cu_sweep.md). At power-up a 5-bit current trim at the OTA's cascode nodes is searched by on-chip logic with the reused comparator, which nulls the offset within 34 clock cycles.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vinp, vinm | analog in | differential input, common mode 0.9 V, full scale +-0.8 V differential; must hold until the comparators have strobed, after the top plates open |
| voutp, voutm | analog out | differential residue in phi2, reset to vcm when phi2 falls and held there in phi1; drives the next stage's array |
| vrefp, vrefn | analog in | references, 1.3 V and 0.5 V (Vref = 0.8 V differential) |
| vcm | analog in | output common mode, 0.9 V |
| iref | analog in | 20 uA bias current into the bias generator |
| phi1, phi1b | clock in | sampling phase and its complement |
| phi1e, phi1eb | clock in | early sampling phase: the top plates open after its fall, and the comparators strobe after the top plates |
| phi2, phi2b | clock in | amplifying phase and its complement |
| cal, hold, round, trim0..trim4 | logic in | from the trim logic: calibration mode, output reset in calibration, half-LSB rounding unit, trim code |
| dhi, dlo | logic out | sub-ADC decision (d = +1 when dhi, -1 when dlo) |
| cmp | logic out | low comparator's output, read by the trim logic in calibration |

The trim logic (rtl/trim_sar.sv) has these pins:

| Pin | Direction | Description |
|---|---|---|
| clk | in | phi1 of the stage |
| rst_n | in | reset, active low; held low after power-up until the bias and the output common mode are in band (see Calibration) and released 5 to 20 ns after a phi1 rise |
| cmp | in | the stage's cmp |
| trim[4:0], cal, hold, round | out | to the stage's pins of the same names |
| done | out | high once the search has ended |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.7 | 1.8 | 1.9 | V |
| Temperature | -20 | 27 | 100 | C |
| Sample rate | | 25 | | MS/s |
| Bias current iref | | 20 | | uA |
| vrefp, vrefn | | 1.3, 0.5 | | V |
| vcm | | 0.9 | | V |
| Load on each output in phi2 | | next stage's array and sub-ADC | | |

The clocks are non-overlapping, with 100 ps edges. phi1e falls 0.5 ns before phi1, and the next stage samples on phi2e, which falls 0.5 ns before phi2.

| Edge | Time in the 40 ns period |
|---|---|
| phi1 rises | 0.5 ns |
| phi1e falls | 18.5 ns |
| top plates open, the stage samples | 0.3 to 0.5 ns after the phi1e fall |
| comparators strobe, vinp and vinm may change after it | 0.87 ns after the phi1e fall at ss_hot |
| phi1 falls, bottom plates open | 19.0 ns |
| phi2 rises, output reset opens | 20.5 ns |
| residue settled to 0.2 % | 36.5 ns at the latest |
| phi2e falls, next stage samples | 38.5 ns |
| phi2 falls, output reset closes | 39.0 ns |

The comparators sample vinp and vinm themselves when they strobe, so the input must hold past the phi1 fall at the slow corners. The strobe follows the top plates so that the comparators' kick into the input pins is not sampled. The top-plate and strobe instants come from a probe of the gain deck with the clocks saved (doc/failures/comparator-kickback-in-sample.md), made at ss_hot for the strobe. No project bench reads them, and they stay on the pending list (strobe_delay).

The residue collapses to vcm when phi2 falls, 0.5 ns after phi2e, so a next stage must take its decision before that edge. A copy of this sub-ADC clocked by phi2e does not do so at the slow corners, where it strobes 0.87 ns after phi2e.

## Performance

The figures below come from one sign-off run, `.ci/run` (which calls `make test`) on a clean clone of commit c6541a1 with an empty HOME, 21 min 7 s of wall time on 8 cores. tools/datasheet_plots.py, the last step of `make datasheet`, printed the table from that run's own table and drew the curves below from the same run. The noise and near-Nyquist runs at tt that `make datasheet` makes itself were made on commit 5c6f507, whose circuits and benches are those of c6541a1. Worst is the figure nearest its limit over the corners and samples (for a row without a limit, signoff's own pick), and Where names that corner. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 100 C), ss_cold (1.7 V, -20 C), ff_cold (1.9 V, -20 C) and ff_hot (1.7 V, 100 C), with resistor and capacitor corners and a capacitor ratio error of +-0.2 % at the slow and fast corners. The offset rows take 8 fixed-seed mismatch samples at tt, and the second gain-error row 8 at ff_hot.

The OTA column says which OTA the bench held. "extracted" is the Magic extraction of layout/ota.tcl (capacitance, no wire resistance), which holds the input quad, cascodes, loads, tail, trim DAC and the C_U pair. The bias, CMFB, capacitor array, switches, sub-ADC and comparators are schematics with junction areas and estimated wire loads in every run, which is why the status reads "on the schematic" for every bench that holds one of them. The model, logic and flow figures are the stage model's, the trim logic's in Icarus and the routed logic's.

| Figure | Limit | Worst | Where | Range | Bench | OTA | Status |
|---|---|---|---|---|---|---|---|
| Residue settling to 0.2 % of its final value, 0.8 V differential output step | at most 16 ns | 13.591 ns | ss_hot | 10.102 to 13.591 | settle | extracted | met on the schematic |
| OTA open-loop DC gain | at least 57 dB | 64.23 dB | ff_hot | 64.23 to 70.727 | ota_ac | extracted | met on the schematic |
| Phase margin at the stage's feedback factor, C_U in place | at least 60 deg | 81.274 deg | ff_cold | 81.274 to 89.045 | loop | extracted | met on the schematic |
| Static closed-loop gain error at nominal capacitor values | at least -0.7, at most 0.7 % | -0.6203 % | ff_hot | -0.6203 to -0.2594 | gain | extracted | met on the schematic |
| Input-referred offset after trim, closed loop at zero input, every mismatch sample | at most 1.5 mV | 0.5612 mV | tt sample 2 | 0.0546 to 0.5612 | offset | extracted | met on the schematic |
| Clock cycles from reset release to the end of the trim search | at most 40 cycles | 34 cycles | tt sample 1 | 34 to 34 | offset | extracted | met on the schematic |
| Input-referred offset before trim (reported) | no limit | 3.001 mV | tt sample 1 | 0.55364 to 3.4684 | offset | extracted | measured on the schematic (stretch) |
| Input-referred trim range, code 0 to code 31 (reported) | no limit | 20.584 mV | tt | 16.609 to 25.041 | trim | extracted | measured on the schematic (stretch) |
| Supply power while converting at 25 MS/s | at most 1.6 mW | 1.2637 mW | tt | 1.2637 to 1.2637 | function | extracted | met on the schematic |
| Worst reconstruction error after trim, whole stage at 25 MS/s, 8-bit LSB | at most 1 LSB | 0.3597 LSB | tt | 0.3597 to 0.3597 | function | extracted | met on the schematic |
| Worst reconstruction error after trim, whole stage at 25 MS/s, 8-bit LSB | at most 1 LSB | 0.5618 LSB | ff_hot | 0.1787 to 0.5618 | function | extracted | met on the schematic |
| Phase margin of the common-mode feedback loop in the amplifying phase | at least 45 deg | 57.591 deg | ss_cold | 57.591 to 73.336 | loop | extracted | met on the schematic |
| Power-up to bias and output common mode within their bands | at most 1000 ns | 637.1 ns | ss_hot | 597.1 to 637.1 | startup | extracted | met on the schematic |
| Closed-form OTA transfer function against ngspice .pz, mean error of p1, p2 and the zero pair | at most 10 % | 0.6956 % | ff_hot | 0.1617 to 0.6956 | pz | extracted | met on the schematic |
| Stage model gain error against the transistors | at most 0.15 pp | 0.0495 pp | ff_hot | 0.0041 to 0.0495 | model | extracted | met on the schematic |
| SFDR at 1.0 Vpp differential input, 1024 coherent samples (model) | at least 60 dB | 50.018 dB | ss_cold | 50.018 to 61.279 | model | extracted | missed on the schematic (stretch) |
| Self-checking trim logic bench and reset test, failures | at most 0 failures | 0 failures | tt | 0 to 0 | logic | none | met |
| Worst setup slack of the trim logic, slow and fast corners | at least 0 ns | 0.417 ns | tt | 0.417 to 0.417 | flow | none | met |
| Worst hold slack of the trim logic, slow and fast corners | at least 0 ns | 0.314 ns | tt | 0.314 to 0.314 | flow | none | met |
| Routing and antenna violations of the trim logic after the stock flow | at most 0 violations | 0 violations | tt | 0 to 0 | flow | none | met |
| Static closed-loop gain error in every mismatch sample at the corner of least margin (R5-2) | at least -0.7, at most 0.7 % | -0.6767 % | ff_hot sample 3 | -0.6767 to -0.5976 | gain | extracted | met on the schematic |
| Peak R_on of the default lvt transmission gate from 0.4 to 1.4 V (DR-1) | at most 500 ohm | 446.94 ohm | ss_cold | 136.81 to 446.94 | switch | none | met on the schematic |
| StrongARM decision time at 10 mV overdrive | at most 1 ns | 0.74226 ns | ss_hot | 0.42187 to 0.74226 | comparator | none | met on the schematic |
| Wrong StrongARM decisions at +-10 mV overdrive | at most 0 decisions | 0 decisions | tt | 0 to 0 | comparator | none | met on the schematic |
| StrongARM input-referred offset at the +0.2 V threshold, threshold pair included, mean +-3 sigma | at least -30, at most 30 mV | -24.839 mV | tt, 3sigma of 16 samples | -24.839 to 24.3 | comparator_offset | none | met on the schematic |
| Wrong sub-ADC codes near both thresholds and in calibration | at most 0 codes | 0 codes | tt | 0 to 0 | subadc | none | met on the schematic |
| Calibration decision, phi2 fall to cmp at 5 mV, worse edge; the logic samples it 1.5 ns after the phi2 fall (R6-4) | at most 1 ns | 1.1766 ns | ss_cold | 0.67228 to 1.1766 | subadc | none | missed on the schematic |
| OTA gain with the outputs at +0.4 V a side (DR-4) | at least 43 dB | 51.034 dB | ss_hot | 51.034 to 65.193 | ota_ac | extracted | met on the schematic |
| OTA gain with the outputs at -0.4 V a side (DR-4) | at least 43 dB | 51.034 dB | ss_hot | 51.034 to 65.193 | ota_ac | extracted | met on the schematic |
| Largest trim step at the OTA input (DR-5) | at most 1 mV | 0.81219 mV | ff_hot | 0.53848 to 0.81219 | trim | extracted | met on the schematic |
| Trim DAC monotonic over all 32 codes | at least 1 flag | 1 flag | tt | 1 to 1 | trim | extracted | met on the schematic |
| CMFB return ratio at 100 kHz in the amplifying phase (R5-1) | at least 20 dB | 39.638 dB | ff_hot | 39.638 to 50.447 | loop | extracted | met on the schematic |
| Stage model's own gain error at nominal capacitor values, by the gain bench's definition (R6-5) | at least -0.7, at most 0.7 % | -0.5708 % | ff_hot | -0.5708 to -0.2526 | model | extracted | met on the schematic |
| Differential output when phi2 rises, outputs held at VCM before it (DR-2) | at most 5 mV | 3.715 mV | ss_cold | 1.123 to 3.715 | settle | extracted | met on the schematic |

The transfer-function row compares the module with a five-pole fit of the loaded OTA's .ac sweep to 100 GHz, because ngspice's .pz gave no roots that return the sweep within its 10 s (doc/pz.md).

The drawn OTA's own configuration (signoff/ota.toml) passed in the same run: DRC clean, LVS matched, and its DC gain on the extracted netlist 64.2 dB at ff_hot and 68.0 to 70.7 dB at the other corners (limit 57 dB).

Two rows are not met, and both stay on the pending list with their records:

- cmp_delay, a project row: the calibration decision reaches cmp 1.18 ns after the phi2 fall at ss_cold against 1.0 ns. The trim logic captures cmp in a flop with nothing before it, and the routed logic meets setup with that delay (flow rows above).
- sfdr, the specification's stretch row: the model's SFDR at 1.0 Vpp near Nyquist is 50.0 dB at ss_cold and 59.7 dB at ss_hot, set by the third harmonic of the sampling network.

## Curves

![Settling](plots/settling.png)

The slowest full-scale step of the settle bench, at the corner where it is slowest, from the run above. The error band is 0.2 % of the final value, and the dashed line is the 16 ns limit.

![Gain error](plots/gain_error.png)

Gain error of the residue between neighbouring input levels at every corner (gain bench, run above), plotted at the middle of each pair of outputs. Each slope lies inside one decision region, with d = -1, 0 and +1 across the output range.

![Open-loop and loop gain](plots/loop_gain.png)

The OTA's open-loop gain with 700 fF a side (ota_ac) and the stage's differential loop gain in phi2 with C_U in place (loop bench, injection between the input gates and the C_U pair), at tt and ss_hot, from the run above.

![Offset before and after trim](plots/offset_trim.png)

Input-referred offset of 64 fixed-seed mismatch samples at tt before and after the trim search, from the offset bench (`signoff sim signoff/ronresidue.toml offset --corner tt --samples 64`, commit 8a2f10d, doc/mismatch.md). The search took 34 cycles in every sample.

![Near-Nyquist spectrum](plots/nyquist.png)

A coherent 12.0 MHz sine (23 cycles in 48 samples, 0.78 V peak differential) at tt, reconstructed as (vres + d Vref)/2 without quantisation, on the transistors (near-Nyquist bench by `make datasheet`, commit 5c6f507) and in the stage model (model bench at tt in the run above).

![Drawn OTA](ota_layout.png)

The drawn OTA (10230 um2), from `make layout-png`.

## Near Nyquist

The transistors' record at tt is the near-Nyquist bench run by `make datasheet` on commit 5c6f507, and at ss_hot and ff_hot it is `make nyquist` on commit a055f3f, with a separate run at ss_cold (doc/nyquist.md). Between those commits the circuits did not change; the benches release the reset inside phi1 and the trim logic acts on a captured decision, which moved HD3 at tt from -60.96 to -60.88 dBc. The model's figures are the model bench's at the same tone in the run above. Its SFDR record is 1024 samples of a 1.0 Vpp sine in bin 491 (11.99 MHz) through an ideal 7-bit back end with 1.5-bit correction, at the corner's capacitor ratio error.

| Corner | Transistors, 48 samples: SFDR, HD3 | Model, 48 samples: SFDR, HD3 | Model SFDR, 1024 samples at 1.0 Vpp |
|---|---|---|---|
| tt | 60.9 dB, -60.9 dBc (5c6f507) | 61.7 dB, -61.7 dBc | 61.3 dB |
| ss_hot | 55.9 dB, -55.9 dBc (a055f3f) | 55.3 dB, -55.3 dBc | 59.7 dB |
| ss_cold | 46.8 dB, -46.8 dBc (a055f3f, separate run) | 45.8 dB, -45.8 dBc | 50.0 dB |
| ff_cold | not run | 65.7 dB, -65.7 dBc | 60.8 dB |
| ff_hot | 60.8 dB, -60.8 dBc (a055f3f) | 61.1 dB, -61.1 dBc | 60.5 dB |

At the 48-sample tone the third harmonic is the largest spur in both at every corner, and the model follows the transistors within 1.0 dB, because it samples each side with the level-dependent delay that a block run of the input network measures.

## Stage model

The model's gain error is computed at nominal capacitor ratios, as the gain bench runs, from the OTA's gain at 21 output levels and the summing-node capacitances measured on the same netlist (doc/model.md). In the run above it follows the transistors within 0.050 pp at every corner (limit 0.15 pp).

| Corner | Model | Transistors (gain deck) | Model less transistors | beta (summing-node admittance) |
|---|---|---|---|---|
| tt | -0.375 % | -0.395 % | +0.020 pp | 0.3455 |
| ss_hot | -0.401 % | -0.405 % | +0.004 pp | 0.3590 |
| ss_cold | -0.253 % | -0.259 % | +0.007 pp | 0.3579 |
| ff_cold | -0.529 % | -0.491 % | -0.037 pp | 0.3277 |
| ff_hot | -0.571 % | -0.620 % | +0.050 pp | 0.3279 |

The planted fault fault_model_figure generates the capacitor array for two units of C_U against the one drawn. With it the model reads -6.9 to -7.1 % of gain error and the transistors -6.9 to -7.2 % (model bench on a copy of commit 4899a85 with the patch, doc/model.md), so the model's own row (model_gain, 0.7 %) fails at every corner while the difference row stays met.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise is an estimate from .noise and was not simulated in a clocked run. The OTA's differential input noise from the noise bench (benches/noise.sp, `make datasheet` at tt on commit 5c6f507) is 4.2 nV/rtHz at 10 MHz. Over the closed loop's noise bandwidth (pi/2 times the loop crossover, 109 MHz at tt, with beta of 0.340) it gives 81 uV rms at the stage input. kT/C of the sampling capacitors (Cs + Cf, 26 units a side) gives 119 uV rms differential. Together they are about 144 uV rms, against 1.8 mV rms of quantisation noise of the 8-bit converter (6.25 mV / sqrt 12). The switches' noise in phi2 and the reference noise are not in the estimate.

## Calibration

After power-up rst_n must stay low until the bias and the output common mode are in band, which is the start-up row: STARTUP_FIGURE ns from the start of a 100 ns supply ramp at ss_hot, the slowest corner, against 1000 ns. Release rst_n no earlier than 1 us after the supply starts to rise, and 5 to 20 ns after a phi1 rise, as the trim logic's timing constraints assume. The search's first trial, the most significant bit, begins at the release, and a bit kept while the bias or the common-mode loop is still moving is not undone by the later trials.

While the search runs the trim logic holds the stage in calibration, with the OTA inputs at VCMI and the feedback switches open. Each of five trials releases the output reset for four cycles, so the OTA integrates its own offset open loop, and the low comparator reads the sign at the phi2 fall. The trim code is kept or cleared from the most significant bit down, and a half-LSB unit is on during the trials and off at done, so the search rounds. done rises 34 cycles after rst_n is released.

| Figure | Value | Bench |
|---|---|---|
| Trim range at the OTA input | 16.6 to 25.0 mV over the corners | trim, run above |
| Trim step at the OTA input, largest | 0.54 to 0.81 mV over the corners | trim, run above |
| Offset before trim, 64 samples at tt | 8.39 mV worst, 1.89 mV mean | offset, commit 8a2f10d |
| Offset after trim, 64 samples at tt | 0.72 mV worst, 0.26 mV mean | offset, commit 8a2f10d |
| Cycles from reset to done | 34 | offset and logic, run above |

## Open items

Every item below is on the project's pending list (signoff/pending), with its record in doc/ or doc/failures/.

- The calibration decision takes 1.18 ns from the phi2 fall to cmp at ss_cold and 1.14 ns at ss_hot, against the project's 1.0 ns. Three changes to the gates around the comparator reached 1.06 ns, and the rest is the StrongARM's regeneration at 5 mV. The logic's capture flop and the flow's setup slack hold with the measured delay.
- The OTA's unity-gain frequency with 700 fF a side is 463 MHz at ss_hot against the plan's 700 MHz. The settling row is met with it.
- The gain error meets 0.7 % but not the project's 0.5 % aim: -0.62 % at ff_hot, and -0.68 % in the worst of 8 mismatch samples there.
- An ngspice .pz of the closed stage did not finish, so the settling budget is fitted from the settle waveform (doc/settling.md).
- The output common mode under mismatch misses the 15 mV aim by 0.4 mV at tt and by 1.0 mV at ss_hot (doc/mismatch.md).
- Near Nyquist, HD3 is -46.8 dBc at ss_cold against the budget's -54 dBc, and the model's SFDR stretch figure is 50.0 dB there and 59.7 dB at ss_hot, from the same sampling network.
- With one unit of C_U the OTA's own zero pair lies in the right half plane (3.1 +- 1.7j GHz at tt), because the input device's channel charge adds about 60 fF to its gate-drain coupling. It lies 25 to 31 times above the loop crossover, and the loop bench's margin is measured with it (doc/cu_sweep.md).
