# ronresidue

ronresidue is the first stage of an 8-bit, 25 MS/s pipelined ADC on SKY130: a self-calibrating 1.5-bit residue stage (MDAC) that settles a gain-of-2 residue to 0.2 % in 16 ns. Its amplifier is a fully differential telescopic cascode OTA with cross-coupled MIM capacitors C_U from each output to the opposite input device. A 5-bit current trim at the OTA's NMOS cascode nodes nulls the offset, searched at power-up by SystemVerilog logic that runs with the transistors through ngspice's d_cosim.

Every block is hand-written SPICE on the kit's 1.8 V devices, cap_mim_m3_1 and res_high_po. The capacitor array is the one netlist typed out by a script (tools/gen_mdac.py), because it repeats one MIM unit 54 times. The OTA with its C_U pair and trim DAC is drawn in Magic by one Tcl script (layout/ota.tcl, `make layout`), and every stage bench runs its extracted netlist.

```
  phi1 phi1e phi2 phi2e (bench)                 iref 20 uA (bench)
        |                                             |
vinp ---+--[ mdac: Cs Cf Cd, lvt TG switches, reset ]--[ ota: telescopic, C_U pair, trimdac ]--+-- voutp
vinm ---+        ^ dhi dlo     ^ cal hold               ^ bias        ^ trim[4:0] round        +-- voutm
        |        |             |              [ cmfb ]<---------------------------------------+  (next stage)
        +--[ subadc: res_high_po ladder, 2 x strongarm, latches, cal mux ]        [ bias ]
                 |  dhi dlo          | cmp                                         |
                 +-> dac select      +-> [ trim_sar.sv through d_cosim ] -> trim[4:0], cal, hold, round, done
```

## Results

The datasheet (doc/datasheet.md) gives the stage's pins, operating conditions, every figure with its limit and its main curves. All figures below come from one sign-off run, `make test` called by `.ci/run` on a clean clone of commit ad64e13 with an empty HOME: 64 min 1 s of wall time and 469 min 19 s of CPU (user plus system) on 8 cores, over the project's aims of 20 minutes of wall time and 120 minutes of CPU (ci_time in signoff/pending). That commit holds the circuits, benches and logic that ship, and the commits after it change only documents. The same command on a clean clone of e42ce35, the last of those, gave the same table for both configurations in 67 min 54 s of wall time and 505 min 6 s of CPU. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 100 C), ss_cold (1.7 V, -20 C), ff_cold (1.9 V, -20 C) and ff_hot (1.7 V, 100 C), with resistor and capacitor corners as the locked limits give them.

The OTA column says which OTA the bench held. "extracted" is the Magic extraction of layout/ota.tcl (capacitance, no wire resistance), which holds the input quad, cascodes, loads, tail, trim DAC and the C_U pair. The bias, CMFB, capacitor array, switches, boosters, sub-ADC and comparators are schematics with junction areas and estimated wire loads in every run, which is why signoff prints "on the schematic" for the stage's rows. The model rows are the stage model's, the logic rows the trim logic's in Icarus and the flow rows its routed layout's.

| Figure | Limit | Worst | Where | Range over corners | Bench | OTA |
|---|---|---|---|---|---|---|
| Settling of a 0.8 V step to 0.2 % | 16 ns | 13.76 ns | ss_hot | 10.63 to 13.76 ns | settle | extracted |
| OTA DC gain | 57 dB min | 64.23 dB | ff_hot | 64.23 to 70.73 dB | ota_ac | extracted |
| OTA gain at +-0.4 V a side | 43 dB min | 51.03 dB | ss_hot | 51.03 to 65.19 dB | ota_ac | extracted |
| Phase margin at the stage's beta | 60 deg min | 81.59 deg | ff_cold | 81.59 to 89.12 deg | loop | extracted |
| Loop crossover | reported | 90.89 MHz | ss_hot | 90.89 to 131.3 MHz | loop | extracted |
| CMFB return ratio at 100 kHz in phi2 | 20 dB min | 39.64 dB | ff_hot | 39.64 to 50.45 dB | loop | extracted |
| CMFB phase margin in phi2 | 45 deg min | 57.76 deg | ss_cold | 57.76 to 73.25 deg | loop | extracted |
| Static gain error over +-0.76 V of output | +-0.7 % | -0.3704 % | ff_hot | -0.3704 to -0.1830 % | gain | extracted |
| Static gain error, 16 mismatch samples at ff_hot | +-0.7 % | -0.4516 % | ff_hot sample 3 | -0.4516 to -0.3385 % | gain | extracted |
| Offset after trim, 8 mismatch samples | 1.5 mV | 0.5478 mV | tt sample 1 | 0.0547 to 0.5478 mV | offset | extracted |
| Offset before trim, 8 mismatch samples | reported | 3.463 mV | tt sample 4 | 0.6899 to 3.463 mV | offset | extracted |
| Trim search, release of rst_n to done | 40 cycles | 34 cycles | every sample | 34 cycles | offset | extracted |
| Trim range at the OTA input | reported | 25.04 mV | ff_hot | 16.61 to 25.04 mV | trim | extracted |
| Trim step at the OTA input | 1 mV | 0.8122 mV | ff_hot | 0.5385 to 0.8122 mV | trim | extracted |
| Reconstruction error, whole stage at 25 MS/s | 1 LSB | 0.3517 LSB | ff_hot | 0.1305 to 0.3517 LSB | function | extracted |
| Supply power while converting | 1.6 mW | 1.283 mW | tt |  | function | extracted |
| Power-up to bias and common modes in band | 1000 ns | 637.1 ns | ss_hot, ss_cold, ff_hot | 597.1 to 637.1 ns | startup | extracted |
| Output at the phi2 edge (DR-2) | 5 mV | 3.916 mV | ss_cold | 1.172 to 3.916 mV | settle | extracted |
| Gate voltage of the boosters and sampling gates (R8-3) | 1.95 V | 1.943 V | ff_cold | 1.742 to 1.943 V | settle | extracted |
| Transfer-function module against ngspice (fit) | 10 % | 0.6973 % | ff_hot | 0.1603 to 0.6973 % | pz | extracted |
| Model gain error against the transistors | 0.15 pp | 0.0303 pp | ff_cold | 0.0091 to 0.0303 pp | model | extracted |
| Model's own gain error | +-0.7 % | -0.3794 % | ff_hot | -0.3794 to -0.1929 % | model | extracted |
| Model SFDR, 1.0 Vpp near Nyquist, 1024 samples (stretch) | 60 dB min | 59.57 dB | ff_cold | 59.57 to 62.22 dB | model | extracted |
| Comparator offset, mean +-3 sigma of 16 samples | +-30 mV | -24.84 mV | tt, 3 sigma of 16 samples | -24.84 to 24.3 mV | comparator_offset | none |
| Switch R_on, 0.4 to 1.4 V | 500 ohm | 446.9 ohm | ss_cold | 136.8 to 446.9 ohm | switch | none |
| Boosted sampling gate, spread of the R_on sum (R7-2) | 150 ohm | 29.70 ohm | ss_hot | 10.64 to 29.70 ohm | switch | none |
| Comparator decision at 10 mV | 1 ns | 0.7423 ns | ss_hot | 0.4219 to 0.7423 ns | comparator | none |
| Calibration decision, phi2 fall to cmp | 1 ns | 1.179 ns | ss_cold | 0.6729 to 1.179 ns | subadc | none |
| Trim logic bench failures | 0 | 0 failures | Icarus |  | logic | none (logic) |
| Trim logic setup slack, slow and fast | 0 ns min | 0.417 ns | slow and fast Liberty |  | flow | none (logic) |
| Trim logic hold slack, slow and fast | 0 ns min | 0.314 ns | slow and fast Liberty |  | flow | none (logic) |
| Trim logic routing and antenna violations | 0 | 0 violations | slow and fast Liberty |  | flow | none (logic) |
| Drawn OTA: DRC, LVS | clean, matched | | | | signoff/ota.toml | drawn |

The function bench resets the stage, runs the trim search through d_cosim with the stage's own comparator, and then converts eleven levels across full scale, near both thresholds and at zero, into a second MDAC and sub-ADC clocked by phi2e as its load, with the corner's capacitor ratio error on the array. The load's own decisions are not read. The offset rows take 8 fixed-seed mismatch samples at tt, and the second gain row 16 at ff_hot. The comparator offset row does not include the shift that the kickback into the threshold ladder adds in the sub-ADC. The planted faults (the array one C_U short of the charge balance, the array generated for two units of C_U, and the trim logic's pointer left out of its reset) were each caught by their rows in the same run.

Longer runs outside CI, each with its record and the commit that it ran on: the C_U sweep (doc/cu_sweep.md), the settling budget (doc/settling.md), the block benches at six crossings of the ranges (doc/crossings.md), the offset sweep of 64 samples at tt and 16 at ss_hot with the output common mode of each (doc/mismatch.md), and the near-Nyquist record of a coherent 12 MHz sine through the whole stage at the five corners (doc/nyquist.md). The near-Nyquist record and the crossings of the switch, sub-ADC, settle, gain and start-up benches were run on commit 1d7067d, whose circuits and benches are those that ship. The other crossings and records ran on earlier trees (the mismatch record on a commit that did not land) and have not been repeated on the shipped one.

Still open, and listed in signoff/pending: the calibration decision's 1.0 ns at the slow corners, the OTA's unity-gain frequency against the plan, the closed-stage .pz, the aim for the output common mode under mismatch over 64 samples on the shipped circuit, the model's SFDR stretch figure (59.57 dB at ff_cold, on spurs that are not the third harmonic), the OTA's own zero pair, which one unit of C_U leaves in the right half plane, the comparators' strobe instant, which no bench reads, and the CI time. `make test` prints that list before the sign-off runs, and the sign-off run prints the rows among them with their reasons.

## Blocks

| Block | File | Ports |
|---|---|---|
| OTA with C_U and trim DAC | circuits/ota.spice, drawn in layout/ota.tcl | vdd vss inp inm cup cum outp outm cmfb vbn vcn vcp vbp vbtrim trim0..trim4 round |
| trim DAC | circuits/trimdac.spice | vdd vss casp casm vbtrim trim0..trim4 round |
| CMFB | circuits/cmfb.spice | vdd vss outp outm vcm vbn vcp cmfb phi1 phi1b phi2 phi2b |
| bias generator | circuits/bias.spice | vdd vss iref vbn vcn vcp vbp vbtrim vcmi |
| MDAC | circuits/mdac.spice (from tools/gen_mdac.py) | vdd vss vinp vinm vrefp vrefn vcm vcmi topp topm outp outm phi1 phi1b phi1e phi1eb phi2 phi2b dhi dlo cal hold (parameter cratio) |
| switch | circuits/tgate.spice | a b en enb vdd vss (parameters wn wp nfn nfp) |
| sampling-gate booster | circuits/boost.spice | vdd vss in gate on off empty |
| comparator | circuits/strongarm.spice | vdd vss inp inm refp refm clk q qb |
| sub-ADC | circuits/subadc.spice | vdd vss vinp vinm vrefp vrefn outp outm phi1e phi2 cal dhi dlo cmp |
| stage | circuits/stage.spice | vdd vss vinp vinm voutp voutm vrefp vrefn vcm iref phi1 phi1b phi1e phi1eb phi2 phi2b cal hold round trim0..trim4 dhi dlo cmp |
| trim logic | rtl/trim_sar.sv, rtl/trim_sar_cosim.sv | clk rst_n cmp, trim[4:0] cal hold round done |

The gate nets (inp, inm) and the summing-node plates of C_U (cup, cum) are separate ports of the drawn OTA. The stage joins them, and the loop bench injects between them, so the C_U routes are part of the extracted netlist.

## C_U

C_U is one MIM unit (22.4 fF at tt). Cs is 12 units, so Cf is 14 units and Cd one. The C_U sweep (`make cu-sweep`, doc/cu_sweep.md, last run before the boosted sampling gates) regenerates the array at each point so that Cd = C_U and Cf = Cs + 2 C_U hold exactly, and runs the loop and settle benches at tt and ss_hot. There each unit of C_U lowered the loop crossover and lengthened the settling, and moved the phase margin by under a degree, so at this feedback factor C_U buys no settling.

One unit is the smallest C_U above 2 Cgd1 of the operating point, but that floor does not keep the OTA's own zero in the left half plane. The input device's drain carries a share of its channel charge, so its gate couples to the cascode node through about 60 fF at tt (doc/failures/tf-model-zero-pair.md), and with one unit the OTA's zero pair lies in the right half plane, at 3.13 +- 1.68j GHz at tt in the run above (pz bench fit). Its real part is 23 to 32 times the loop crossover over the corners, and the loop bench's margin of 81.6 degrees or more is measured with it. Moving the pair into the left half plane would take about six units, each of which costs settling at ss_hot, so C_U stays at one unit and the aim stays open (ota_zero_lhp).

## Sampling gates

Each input reaches the bottom plates of its Cs and Cf through two transmission gates of 4/28 um lvt devices. One clock-boosted gate per input (circuits/boost.spice) drives the NMOS halves of both: an 8x8 um MIM capacitor, charged to vdd in phi2, is stood on the input through phi1, so the NMOS gate sits about 0.8 vdd above the input and its R_on hardly follows the input level. The PMOS halves are driven between the rails, and they alone hold the bottom plates in phi2 of calibration, while the boosters keep following phi1 so that their capacitors charge in every phi2. The switch bench prints the spread of R_on(0.9 V + u) + R_on(0.9 V - u) over u up to 0.4 V, which is what the differential sample sees, and the sampling_ron_spread row holds it to 150 ohm (29.7 ohm at worst, at ss_hot, in the run above).

- The MDAC's gating derives boost_on, boost_off and boost_empty from phi1. The gate's pull-down lets go a gate delay after the lift starts, and the capacitor's bottom plate stays grounded two gate delays longer while the gate takes its charge, because a gate or bottom plate left floating at that moment was kicked below ground (doc/failures/booster-turn-on-stress.md).
- The gate only rises as fast as the capacitor's bottom plate follows the input, so a sampling gate whose bottom plate starts phi1 at the opposite extreme is not driven far above it. The settle bench reads the worst gate-to-source or gate-to-drain voltage of every device in the stage's two boosters and the next stage's two over full-scale samples of alternating sign, and the gate_stress row holds it to 1.95 V. In the run above the worst is 1.943 V at ff_cold, where the supply is 1.9 V and the clock edges' coupling adds to it. The settle deck runs with Gear integration at a tenth of the default reltol, because that figure is read from 20 to 50 ps edges.
- The sampling gates carry no NMOS dummies, because the boosted NMOS's channel charge hardly follows the input (doc/failures/booster-nmos-dummies.md).
- The comparators strobe after the top plates open, through two long-channel inverters in the sub-ADC, so that their kick into the input pins is not sampled (doc/failures/comparator-kickback-in-sample.md). In a probe of the gain deck recorded there, at ss_hot the top plates open 0.50 ns after the phi1e fall at the stage's pin and the comparators' clocks rise 0.37 ns later, 0.87 ns after the fall. No project bench reads that delay (strobe_delay in signoff/pending). vinp and vinm must hold until the strobe.
- The residue is reset when phi2 falls, 0.5 ns after phi2e, so a next stage must take its decision before that edge. A copy of this sub-ADC clocked by phi2e strobes too late for that at ss_hot (0.87 ns after phi2e). The other slow corners have no strobe figure and must be taken as no earlier.

## Common-mode loop

In phi2 the summing nodes follow the output common mode through Cf and C_U, and the input pair turns that into tail current. The tail runs at the edge of saturation, so this path loads the output common mode heavily, and a passive switched-capacitor CMFB driving the load gates has a return ratio near 0 dB (doc/failures/cmfb-passive-return-ratio.md). The CMFB therefore keeps the switched-capacitor sense and adds gain behind it:

- Two MIM units a side sense the outputs onto one node. A refresh unit a side, emptied at VCM in phi1, keeps that node at the output common mode with no level shift.
- A five-transistor amplifier (8/2 um lvt pair, 10 uA from vbn) compares the sense node with VCM. Its cascoded PMOS mirror is a replica of the OTA load at the same current density, so with no error its output sits where the load gates need it.
- The amplifier drives the gates of the two 57 um load devices in phi2 only, and a 1 pF capacitor holds them in phi1. The output reset hides the common mode in phi1, and an amplifier driving through it would integrate its own offset.
- 10 kohm in series with that capacitor puts a zero near 16 MHz, within the range of the loop's crossover (9.8 to 20.2 MHz in the sign-off run).

In the sign-off run above the return ratio at 100 kHz in phi2 is 39.6 to 50.4 dB over the corners, with 57.8 degrees of margin at the worst corner (loop bench). Over the 8 mismatch samples of the offset bench at tt the output common mode after the trim lies between 0.8961 and 0.9080 V, within 8.0 mV of VCM. Every CMFB switch is a minimum 0.42/0.42 um gate, because the sense node carries only about 150 fF and a larger PMOS half kicks it (doc/failures/cmfb-sense-kick.md).

## Model, transfer function and trim logic

- The stage model (model/stage_model.sv) is a real-number SystemVerilog model of the clocked stage: sampling with each side's level-dependent delay, the sub-ADC, the charge balance with the OTA's gain A(v) across the output span, settling by start, slew, linear constant and tail, and the offset with the trim DAC's range and step. The model bench takes every parameter from short block runs at the corner on the extracted OTA (capacitances from summing-node admittances, A(v) at 21 output levels, the input network, trim and settle decks), runs the model in Icarus, and compares its gain error with the gain deck run in the same command (doc/model.md).
- The transfer-function module (model/ota_tf.py) solves Fig. 3 of "The Pole-zero Doublet: a Cascode Operational Amplifier with Cross Coupled Capacitor" with the input and cascode devices' channel charge added, and equation 5 as published beside it. The pz bench measures its inputs by admittance on the extracted OTA, runs .pz for poles and zeros under time-outs, and fits the .ac sweep to 100 GHz when .pz gives nothing usable, which so far is always (doc/pz.md). tests/test_ota_tf.py holds the module's in-stage crossover and margin within 10 % and 3 degrees of the C_U sweep's points on the schematic OTA (doc/cu_sweep.md).
- The trim logic (rtl/trim_sar.sv) starts its search when rst_n is released, which must wait after power-up until the bias and the output common mode are in band (the start-up row, 637.1 ns from the start of the supply ramp at worst in the run above), and ends it 34 cycles after the release. It captures cmp in a flop of its own and acts on it a cycle later, so the comparator's late decision reaches a flop with nothing before it. The logic bench (benches/logic_tb.sv) runs it against the stage model over the whole trim range, one step either side of every code boundary, beyond both ends, through resets in and after a search, with cmp arriving 1.45 ns after the phi2 fall, and with comparator offsets of either sign. A comparator offset moves the code that the search ends on, so the residual is checked within half a trim step of that offset referred to the OTA input. flow/run.py takes it through the stock OpenROAD flow on sky130hd and times the routed logic at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a 5 % derate and the stage's 40 ns clock. Its SDC places cmp by the sub-ADC bench's measured decision delay.

## Layout

![Drawn OTA](doc/ota_layout.png)

layout/ota.tcl places the kit's device generators in Magic and wires them into one cell, ota (10230 um2). From the bottom: the tail, the input pair as two rows of a common-centroid quad (ABBA over BAAB, four units a side, dummies at both ends), the NMOS cascodes, the PMOS cascodes and the loads, each interdigitated between the two sides. The trim DAC sits to the right at the height of the cascode nodes. The outputs run up their own metal3 spines to the two mirrored C_U units at the top, away from the gate tracks, and no output crosses a summing node. Every port is labelled on metal.

## Using it

Two commands do the whole set-up on a fresh machine and build everything from source:

- `make typical` runs the whole stage at typical (the function bench) and prints its results.
- `make test` runs the tests: the measurement-code and model tests, the trim logic's Icarus testbench and d_cosim smoke test, and then `signoff run` on both configurations, signoff/ota.toml (the drawn OTA: DRC, LVS, extraction and its DC gain) and signoff/ronresidue.toml (the stage). `.ci/run` installs what they need and calls it.

Longer runs are make targets, recorded in doc/ with their results: `make cu-sweep` (doc/cu_sweep.md), `make offset64` (doc/mismatch.md), `make crossings` (doc/crossings.md), `make nyquist` (doc/nyquist.md) and `make settle-budget` (doc/settling.md, from the settle waveforms of the last `make test`). `make layout-png` draws doc/ota_layout.png from the GDS, and `make datasheet` writes the datasheet's figure table and curves (doc/plots) from the last `make test` and prints the noise estimate from its own noise run at tt. It also draws an offset histogram of the 64-sample run and a near-Nyquist spectrum from its own run at tt, which the datasheet does not carry because neither run has been made on the shipped circuit. `make cu-choice` runs the pz bench at tt and prints the module's C_U table.

The project needs these tools on PATH: ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Magic, Netgen and KLayout with the sky130A kit under PDK_ROOT, Python 3 with numpy and pytest (and matplotlib for `make datasheet`, which installs it), Yosys and OpenROAD with the stock flow in $FLOW_HOME for the trim logic's flow, and `signoff`, the sign-off command that judges every bench against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that fails is on the pending list.

Benches are plain ngspice decks in benches/; settling, gain error, reconstruction error and start-up are measured by Python code in measure/ from the waveform that each deck writes. `signoff sim signoff/ronresidue.toml BENCH --corner tt` runs one bench at one corner. Design failures met on the way are in doc/failures/, and the design review with the test that covers each finding is doc/design_review.rst.
