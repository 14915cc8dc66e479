# ronresidue datasheet

ronresidue is a self-calibrating 1.5-bit residue stage (MDAC) on SKY130, the first stage of an 8-bit, 25 MS/s pipelined ADC. It samples a differential input on the bottom plates of a MIM capacitor array, resolves it against +-Vref/4 with two StrongARM comparators, and amplifies the residue 2 vin - d Vref (d in -1, 0, +1) with a fully differential telescopic cascode OTA. It carries cross-coupled MIM capacitors C_U, one unit from each output to the opposite input device, meant to cancel the input's feedforward. With one unit the OTA's own zero pair still lies in the right half plane, with a real part 23 to 32 times the loop crossover, because the input device's channel charge couples its gate to the cascode node through about 60 fF (pz bench, doc/cu_sweep.md). At power-up a 5-bit current trim at the OTA's cascode nodes is searched by on-chip logic with the reused comparator, which nulls the offset within 34 clock cycles of the reset's release.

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
| comparators strobe, vinp and vinm may change after it | 0.87 ns after the phi1e fall at ss_hot (0.37 ns after the top plates) |
| phi1 falls, bottom plates open | 19.0 ns |
| phi2 rises, output reset opens | 20.5 ns |
| residue settled to 0.2 % | 36.5 ns at the latest |
| phi2e falls, next stage samples | 38.5 ns |
| phi2 falls, output reset closes | 39.0 ns |

The comparators sample vinp and vinm themselves when they strobe, so at ss_hot the input must hold past the phi1 fall. The strobe follows the top plates so that the comparators' kick into the input pins is not sampled. The top-plate and strobe instants come from a probe of the gain deck with the clocks saved (doc/failures/comparator-kickback-in-sample.md), made at ss_hot for the strobe. No project bench reads them, and they stay on the pending list (strobe_delay).

The residue collapses to vcm when phi2 falls, 0.5 ns after phi2e, so a next stage must take its decision before that edge. A copy of this sub-ADC clocked by phi2e does not do so at ss_hot, where it strobes 0.87 ns after phi2e. The other slow corners have no strobe figure and must be taken as no earlier.

## Performance

The figures below come from one sign-off run, `.ci/run` (which calls `make test`) on a clean clone of commit ad64e13 with an empty HOME, 64 min 1 s of wall time and 469 min 19 s of CPU (user plus system) on 8 cores. That commit holds the circuits, benches and logic that ship, and the commit after it writes this run's figures into the documents. The table is tools/datasheet_plots.py's figure_table, printed from that run's own table, and the same tool's plot_settling, plot_gain_error and plot_loop drew the curves below from the run. The offset histogram and the near-Nyquist spectrum that `make datasheet` also draws need runs outside CI, and they have not been drawn on the shipped circuit. Worst is the figure nearest its limit over the corners and samples (for a row without a limit, signoff's own pick), and Where names that corner. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 100 C), ss_cold (1.7 V, -20 C), ff_cold (1.9 V, -20 C) and ff_hot (1.7 V, 100 C), with resistor and capacitor corners and a capacitor ratio error of +-0.2 % at the slow and fast corners. The offset rows take 8 fixed-seed mismatch samples at tt, and the second gain-error row 16 at ff_hot.

The OTA column says which OTA the bench held. "extracted" is the Magic extraction of layout/ota.tcl (capacitance, no wire resistance), which holds the input quad, cascodes, loads, tail, trim DAC and the C_U pair. The bias, CMFB, capacitor array, switches, boosters, sub-ADC and comparators are schematics with junction areas and estimated wire loads in every run, which is why the status reads "on the schematic" for every bench that holds one of them. The model, logic and flow figures are the stage model's, the trim logic's in Icarus and the routed logic's.

| Figure | Limit | Worst | Where | Range | Bench | OTA | Status |
|---|---|---|---|---|---|---|---|
| Residue settling to 0.2 % of its final value, 0.8 V differential output step | at most 16 ns | 13.755 ns | ss_hot | 10.634 to 13.755 | settle | extracted | met on the schematic |
| OTA open-loop DC gain | at least 57 dB | 64.23 dB | ff_hot | 64.23 to 70.727 | ota_ac | extracted | met on the schematic |
| Phase margin at the stage's feedback factor, C_U in place | at least 60 deg | 81.587 deg | ff_cold | 81.587 to 89.124 | loop | extracted | met on the schematic |
| Static closed-loop gain error at nominal capacitor values | at least -0.7, at most 0.7 % | -0.3704 % | ff_hot | -0.3704 to -0.183 | gain | extracted | met on the schematic |
| Input-referred offset after trim, closed loop at zero input, every mismatch sample | at most 1.5 mV | 0.5478 mV | tt sample 1 | 0.0547 to 0.5478 | offset | extracted | met on the schematic |
| Clock cycles from reset release to the end of the trim search | at most 40 cycles | 34 cycles | tt sample 1 | 34 to 34 | offset | extracted | met on the schematic |
| Input-referred offset before trim (reported) | no limit | 3.1166 mV | tt sample 1 | 0.68987 to 3.4632 | offset | extracted | measured on the schematic (stretch) |
| Input-referred trim range, code 0 to code 31 (reported) | no limit | 20.584 mV | tt | 16.609 to 25.041 | trim | extracted | measured on the schematic (stretch) |
| Supply power while converting at 25 MS/s | at most 1.6 mW | 1.2825 mW | tt | 1.2825 to 1.2825 | function | extracted | met on the schematic |
| Worst reconstruction error after trim, whole stage at 25 MS/s, 8-bit LSB | at most 1 LSB | 0.2126 LSB | tt | 0.2126 to 0.2126 | function | extracted | met on the schematic |
| Worst reconstruction error after trim, whole stage at 25 MS/s, 8-bit LSB | at most 1 LSB | 0.3517 LSB | ff_hot | 0.1305 to 0.3517 | function | extracted | met on the schematic |
| Phase margin of the common-mode feedback loop in the amplifying phase | at least 45 deg | 57.76 deg | ss_cold | 57.76 to 73.253 | loop | extracted | met on the schematic |
| Power-up to bias and output common mode within their bands | at most 1000 ns | 637.1 ns | ss_hot | 597.1 to 637.1 | startup | extracted | met on the schematic |
| Closed-form OTA transfer function against ngspice .pz, mean error of p1, p2 and the zero pair | at most 10 % | 0.6973 % | ff_hot | 0.1603 to 0.6973 | pz | extracted | met on the schematic |
| Stage model gain error against the transistors | at most 0.15 pp | 0.0303 pp | ff_cold | 0.0091 to 0.0303 | model | extracted | met on the schematic |
| SFDR at 1.0 Vpp differential input, 1024 coherent samples (model) | at least 60 dB | 59.568 dB | ff_cold | 59.568 to 62.215 | model | extracted | missed on the schematic (stretch) |
| Self-checking trim logic bench and reset test, failures | at most 0 failures | 0 failures | tt | 0 to 0 | logic | none | met |
| Worst setup slack of the trim logic, slow and fast corners | at least 0 ns | 0.417 ns | tt | 0.417 to 0.417 | flow | none | met |
| Worst hold slack of the trim logic, slow and fast corners | at least 0 ns | 0.314 ns | tt | 0.314 to 0.314 | flow | none | met |
| Routing and antenna violations of the trim logic after the stock flow | at most 0 violations | 0 violations | tt | 0 to 0 | flow | none | met |
| Static closed-loop gain error in every mismatch sample at the corner of least margin (R5-2) | at least -0.7, at most 0.7 % | -0.4516 % | ff_hot sample 3 | -0.4516 to -0.3385 | gain | extracted | met on the schematic |
| Peak R_on of the default lvt transmission gate from 0.4 to 1.4 V (DR-1) | at most 500 ohm | 446.94 ohm | ss_cold | 136.81 to 446.94 | switch | none | met on the schematic |
| Spread of R_on(0.9 V + u) + R_on(0.9 V - u) over u up to 0.4 V, boosted sampling gate (R7-2) | at most 150 ohm | 29.698 ohm | ss_hot | 10.643 to 29.698 | switch | none | met on the schematic |
| Largest gate voltage against source or drain on the boosters and sampling gates, full-scale samples of alternating sign (R8-3) | at most 1.95 V | 1.9425 V | ff_cold | 1.7419 to 1.9425 | settle | extracted | met on the schematic |
| StrongARM decision time at 10 mV overdrive | at most 1 ns | 0.74226 ns | ss_hot | 0.42187 to 0.74226 | comparator | none | met on the schematic |
| Wrong StrongARM decisions at +-10 mV overdrive | at most 0 decisions | 0 decisions | tt | 0 to 0 | comparator | none | met on the schematic |
| StrongARM input-referred offset at the +0.2 V threshold, threshold pair included, mean +-3 sigma | at least -30, at most 30 mV | -24.839 mV | tt, 3sigma of 16 samples | -24.839 to 24.3 | comparator_offset | none | met on the schematic |
| Wrong sub-ADC codes near both thresholds and in calibration | at most 0 codes | 0 codes | tt | 0 to 0 | subadc | none | met on the schematic |
| Calibration decision, phi2 fall to cmp at 5 mV, worse edge; the logic samples it 1.5 ns after the phi2 fall (R6-4) | at most 1 ns | 1.1785 ns | ss_cold | 0.67291 to 1.1785 | subadc | none | missed on the schematic |
| OTA gain with the outputs at +0.4 V a side (DR-4) | at least 43 dB | 51.034 dB | ss_hot | 51.034 to 65.193 | ota_ac | extracted | met on the schematic |
| OTA gain with the outputs at -0.4 V a side (DR-4) | at least 43 dB | 51.034 dB | ss_hot | 51.034 to 65.193 | ota_ac | extracted | met on the schematic |
| Largest trim step at the OTA input (DR-5) | at most 1 mV | 0.81219 mV | ff_hot | 0.53848 to 0.81219 | trim | extracted | met on the schematic |
| Trim DAC monotonic over all 32 codes | at least 1 flag | 1 flag | tt | 1 to 1 | trim | extracted | met on the schematic |
| CMFB return ratio at 100 kHz in the amplifying phase (R5-1) | at least 20 dB | 39.636 dB | ff_hot | 39.636 to 50.446 | loop | extracted | met on the schematic |
| Stage model's own gain error at nominal capacitor values, by the gain bench's definition (R6-5) | at least -0.7, at most 0.7 % | -0.3794 % | ff_hot | -0.3794 to -0.1929 | model | extracted | met on the schematic |
| Differential output when phi2 rises, outputs held at VCM before it (DR-2) | at most 5 mV | 3.916 mV | ss_cold | 1.172 to 3.916 | settle | extracted | met on the schematic |

The transfer-function row compares the module with a five-pole fit of the loaded OTA's .ac sweep to 100 GHz, because ngspice's .pz gave no roots that return the sweep within its 10 s (doc/pz.md).

The drawn OTA's own configuration (signoff/ota.toml) passed in the same run: DRC clean, LVS matched, and its DC gain on the extracted netlist 64.2 dB at ff_hot and 68.0 to 70.7 dB at the other corners (limit 57 dB).

Two rows are not met, and both stay on the pending list with their records:

- cmp_delay, a project row: the calibration decision reaches cmp 1.18 ns after the phi2 fall at ss_cold and 1.14 ns at ss_hot against 1.0 ns. The trim logic captures cmp in a flop with nothing before it, and the routed logic meets setup with that delay (flow rows above).
- sfdr, the specification's stretch row: the model's SFDR at 1.0 Vpp near Nyquist is 59.57 dB at ff_cold and 59.60 dB at ff_hot, on spurs other than the third harmonic (bins 357 to 441, with HD3 at -68.9 to -81.4 dBc in the same records).

## Curves

![Settling](plots/settling.png)

The slowest full-scale step of the settle bench, at the corner where it is slowest, from the run above. The error band is 0.2 % of the final value, and the dashed line is the 16 ns limit.

![Gain error](plots/gain_error.png)

Gain error of the residue between neighbouring input levels at every corner (gain bench, run above), plotted at the middle of each pair of outputs. Each slope lies inside one decision region, with d = -1, 0 and +1 across the output range.

![Open-loop and loop gain](plots/loop_gain.png)

The OTA's open-loop gain with 700 fF a side (ota_ac) and the stage's differential loop gain in phi2 with C_U in place (loop bench, injection between the input gates and the C_U pair), at tt and ss_hot, from the run above.

![Drawn OTA](ota_layout.png)

The drawn OTA (10230 um2), from `make layout-png`.

## Near Nyquist

The transistors' record is `make nyquist` on commit 1d7067d (doc/nyquist.md), whose circuits and benches are those that ship: a coherent 12.0 MHz sine (23 cycles in 48 samples, 0.78 V peak differential) through the whole stage after the trim search, reconstructed as (vres + d Vref)/2 without quantisation. The model's figures are the model bench's at the same tone in the run above. Its SFDR record is 1024 samples of a 1.0 Vpp sine in bin 491 (11.99 MHz) through an ideal 7-bit back end with 1.5-bit correction, at the corner's capacitor ratio error.

| Corner | Transistors, 48 samples: SFDR, HD3 | Model, 48 samples: SFDR, HD3 | Model SFDR, 1024 samples at 1.0 Vpp |
|---|---|---|---|
| tt | 73.7 dB, -73.7 dBc | 71.1 dB, -71.1 dBc | 62.2 dB |
| ss_hot | 82.5 dB, -82.5 dBc | 80.8 dB, -80.8 dBc | 60.5 dB |
| ss_cold | 73.8 dB, -73.8 dBc | 72.4 dB, -72.4 dBc | 61.0 dB |
| ff_cold | 66.4 dB, -66.4 dBc | 64.9 dB, -64.9 dBc | 59.6 dB |
| ff_hot | 61.3 dB, -61.3 dBc | 62.3 dB, -62.3 dBc | 59.6 dB |

At the 48-sample tone the third harmonic is the largest spur in both at every corner, and the model's HD3 lies within 2.6 dB of the transistors', because it samples each side with the level-dependent delay that a block run of the input network measures. In the 1024-sample record the largest spur is not the third harmonic.

## Stage model

The model's gain error is computed at nominal capacitor ratios, as the gain bench runs, from the OTA's gain at 21 output levels and the summing-node capacitances measured on the same netlist (doc/model.md). In the run above it follows the transistors within 0.031 pp at every corner (limit 0.15 pp).

| Corner | Model | Transistors (gain deck) | Model less transistors | beta (summing-node admittance) |
|---|---|---|---|---|
| tt | -0.220 % | -0.193 % | -0.028 pp | 0.3455 |
| ss_hot | -0.330 % | -0.318 % | -0.013 pp | 0.3590 |
| ss_cold | -0.193 % | -0.210 % | +0.018 pp | 0.3580 |
| ff_cold | -0.213 % | -0.183 % | -0.030 pp | 0.3276 |
| ff_hot | -0.379 % | -0.370 % | -0.009 pp | 0.3278 |

The planted fault fault_model_figure generates the capacitor array for two units of C_U against the one drawn. In the faults check of the run above the model read -6.84 to -6.98 % of gain error and the transistors -6.83 to -6.97 %, so the model's own row (model_gain, 0.7 %) failed at every corner. The faults check judges that row alone, and the model bench's logs under the fault give a difference of at most 0.041 pp.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise is an estimate from .noise and was not simulated in a clocked run. The OTA's differential input noise from the noise bench (benches/noise.sp, `signoff sim tools/datasheet.toml noise --corner tt` on commit 265149b, whose circuits are those of the run above) is 4.22 nV/rtHz at 10 MHz, and tools/datasheet_plots.py's noise_estimate prints the figures below from that run and the run above. Over the closed loop's noise bandwidth (pi/2 times the loop crossover, 108 MHz at tt in the run above, with beta of 0.340) it gives 81.0 uV rms at the stage input. kT/C of the sampling capacitors (Cs + Cf, 26 units a side) gives 119.3 uV rms differential. Together they are 144.2 uV rms, against 1.8 mV rms of quantisation noise of the 8-bit converter (6.25 mV / sqrt 12). The switches' noise in phi2 and the reference noise are not in the estimate.

## Calibration

After power-up rst_n must stay low until the bias and the output common mode are in band, which is the start-up row: 637.1 ns from the start of a 100 ns supply ramp at worst (ss_hot, ss_cold and ff_hot in the run above), against 1000 ns. Release rst_n no earlier than 1 us after the supply starts to rise, and 5 to 20 ns after a phi1 rise, as the trim logic's timing constraints assume. The search's first trial, the most significant bit, begins at the release, and a bit kept while the bias or the common-mode loop is still moving is not undone by the later trials.

While the search runs the trim logic holds the stage in calibration, with the OTA inputs at VCMI and the feedback switches open. Each of five trials releases the output reset for four cycles, so the OTA integrates its own offset open loop, and the low comparator reads the sign at the phi2 fall. The trim code is kept or cleared from the most significant bit down, and a half-LSB unit is on during the trials and off at done, so the search rounds. done rises 34 cycles after rst_n is released.

| Figure | Value | Bench |
|---|---|---|
| Trim range at the OTA input | 16.6 to 25.0 mV over the corners | trim |
| Trim step at the OTA input, largest | 0.54 to 0.81 mV over the corners | trim |
| Cycles from the release of rst_n to done | 34 in every sample | offset and logic |

The offset bench's 8 fixed-seed mismatch samples at tt, from the run above:

| Sample | Offset before trim | Offset after trim | Final code | Output common mode |
|---|---|---|---|---|
| 1 | 3.117 mV | 0.548 mV | 13 | 0.9080 V |
| 2 | 0.932 mV | 0.477 mV | 16 | 0.8966 V |
| 3 | 0.690 mV | 0.118 mV | 16 | 0.9040 V |
| 4 | 3.463 mV | 0.055 mV | 19 | 0.8961 V |
| 5 | 1.270 mV | 0.297 mV | 17 | 0.9042 V |
| 6 | 2.869 mV | 0.484 mV | 12 | 0.9025 V |
| 7 | 0.727 mV | 0.280 mV | 16 | 0.8998 V |
| 8 | 1.726 mV | 0.281 mV | 17 | 0.8968 V |

## Open items

Every item below is on the project's pending list (signoff/pending), with its record in doc/ or doc/failures/. The figures are the run's above unless another record is named.

- The calibration decision takes 1.18 ns from the phi2 fall to cmp at ss_cold and 1.14 ns at ss_hot, against the project's 1.0 ns. Three changes to the gates around the comparator reached 1.06 ns, and the rest is the StrongARM's regeneration at 5 mV. The logic's capture flop and the flow's setup slack hold with the measured delay.
- The OTA's unity-gain frequency with 700 fF a side is 463 MHz at ss_hot against the plan's 700 MHz. The settling row is met with it.
- An ngspice .pz of the closed stage did not finish, so the settling budget is fitted from the settle waveform (doc/settling.md).
- The output common mode stays within 8.0 mV of VCM over the run's 8 offset samples, inside the 15 mV aim, but the 64-sample record (doc/mismatch.md) was not made on the shipped tree.
- The model's SFDR stretch figure is 59.57 dB at ff_cold and 59.60 dB at ff_hot against 60 dB, on spurs other than the third harmonic. No run has yet separated the back end's quantisation from the stage in them.
- With one unit of C_U the OTA's own zero pair lies in the right half plane (3.13 +- 1.68j GHz at tt), because the input device's channel charge adds about 60 fF to its gate-drain coupling. Its real part is 23 to 32 times the loop crossover, and the loop bench's margin is measured with it (doc/cu_sweep.md).
- No bench reads when the comparators strobe. The 0.87 ns from the phi1e fall at ss_hot in the timing table is a probe of the gain deck (doc/failures/comparator-kickback-in-sample.md), and no other corner has a figure.
- The sign-off run took 64 min 1 s of wall time and 469 min 19 s of CPU on 8 cores, against the project's aims of 20 minutes and 120 minutes.
