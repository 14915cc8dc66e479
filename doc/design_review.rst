Design review
=============

The plan was reviewed before and during the first build (DR-1 to DR-9, then R2-1 to R2-3), the first build itself (R3-1 to R3-6), the plan for the drawn OTA (R4-1 to R4-5), the drawn core (R5-1 to R5-4), the plan for the stage model, the transfer-function check and the trim logic's own bench and flow (R6-1 to R6-5), the completed specification (R7-1 to R7-5) and the work order for the sampling network (R8-3). Each finding below gives the failing case, its severity, what we did about it and the test or run that now covers it. Figures quote the bench and corner that produced them. Rows DR-1 to R2-3 quote the sign-off run that ``.ci/run`` made on a clean clone of commit faa3f94, and rows R3-1 to R6-5 quote the sign-off run named in the README's results table, on the extracted OTA, unless a row says otherwise. A figure for an earlier state of the design (the first of a "from ... to" pair, or a variant that was tried and dropped) comes from a single-corner run of that bench on the working tree at that step, made with ``signoff sim signoff/ronresidue.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - Standard-Vt transmission gates near 0.9 V do not conduct at ss, -20 C, 1.7 V (thresholds 0.94 and 1.04 V against 0.8 V of drive).
     - high
     - Every switch that passes 0.7 to 1.1 V is an lvt transmission gate sized from an R_on sweep at ss_cold (447 ohm peak for the default 8/40 um gate). The top-plate switch is a transmission gate too, not an NMOS alone, because VCMI reaches 0.85 V at ss_cold.
     - switch bench (R_on from 0.4 to 1.4 V at every corner); loop bench runs with d = 0; settle bench has a d = 0 cycle; the ss_cold rows.
   * - DR-2
     - With Cf open and the summing nodes floating, C_U makes the OTA a latch and the outputs run to a rail before phi2.
     - high
     - The output reset follows phi2b, and hold in calibration. The first build still moved 16 to 40 mV before phi2, because the floating summing nodes drift in the 19.0 to 20.5 ns gap and the OTA drives the reset's R_on. A differential reset gate between the outputs brought it to 1.8 to 4.8 mV (four attempts, in doc/failures).
     - settle bench prints vod_at_phi2_mv, held to 5 mV by the project's row reset_output; function and offset benches.
   * - DR-3
     - The next stage sampling on the phi2 fall sees the charge of this stage's opening switches.
     - medium
     - The next stage's top plates and comparators take phi2e, 0.5 ns before phi2 falls.
     - function bench, whose load is a second mdac and subadc clocked by phi2e.
   * - DR-4
     - The output stack loses headroom at ss_hot and the cascodes enter triode at full swing.
     - medium
     - Node voltages budgeted at 1.7 V (tail 0.15 V, input drains 0.33 V, PMOS load 0.2 V). 45.2 dB at +-0.4 V a side at ss_hot.
     - ota_ac prints gain_swing_high_db and gain_swing_low_db beside dc_gain_db; the gain bench covers the whole output range.
   * - DR-5
     - A sign-only search truncates, the decision term is twice its budget and the LSB grows as gm falls.
     - high
     - A half-LSB unit is on during the trials and off at done; the reset is released for 4 of 6 cycles of each trial. The trim unit current is set by an input-device replica at the OTA's Vgs, so the LSB follows Id1/gm1: 0.60 to 0.83 mV over the four corners (trim bench), under the 1 mV budget. It does not follow gm1 exactly.
     - offset rows (8 samples at tt); trim bench at every corner; the logic's testbench has cases one step either side of a code boundary; ``make offset64`` at tt and ss_hot, recorded in doc/mismatch.md.
   * - DR-6
     - Model and transistors compared at different capacitor ratios, and extracted coupling moves the gain.
     - high
     - The model bench runs the model at cratio = 0 for the compared figure and takes Cs, Cf, Cd, C_U and Cp from .ac admittances of the summing nodes on the bench's own netlist, couplings of the extracted OTA included. The corner's cratio applies to the SFDR record only. The model agrees with the gain deck within 0.004 to 0.050 pp (doc/model.md).
     - model_gain_error at every corner, with the OTA extracted.
   * - DR-7
     - Equation 13 gives a negative C_U at 65 degrees; small C_U buys no phase at the stage's beta; Cgd1 of a wide pair exceeds C_U.
     - high
     - model/ota_tf.py evaluates equation 5 inside the stage network. On the ota_op bench at tt it finds 65 degrees without C_U and sets C_U at the 2 Cgd1 floor (11.6 fF in the run on commit faa3f94), which one MIM unit (20.5 fF) covers. The loop bench reads 90 to 102 degrees. The pz bench later showed that the floor itself does not hold, because the channel charge adds about 60 fF to Cgd1 (R3-3, ota_zero_lhp).
     - loop bench at every corner; ``make cu-sweep`` (R3-3); tf_model.
   * - DR-8
     - AC decks pinned the CMFB node; phi2 summing nodes float; transients may start from a failed operating point.
     - high
     - Each floating capacitor gets a resistor in series with the voltage it holds in phi2. The resistor is 1 Gohm, not 1 Tohm, because gmin would otherwise set the node. Transient decks start from an operating point in phi1 with those paths in place.
     - ota_ac, loop, trim and ota_op check both common modes before printing; settle, gain, function and offset fail in their post scripts when a common mode leaves its band.
   * - DR-9
     - The long decks were priced at a tenth of their CPU time.
     - high
     - 100 ps maximum step with the edges on breakpoints, only measured nodes saved, 8 offset samples in CI. Timed at tt with ``signoff sim`` on 2026-12-25: settle 27.5 s for 590 ns (5.6 s a 120 ns cycle), function 140 s for 1950 ns (2.9 s a cycle; 150 ps steps gave the same err_lsb within 0.0001 LSB and no saving), offset 158 s a sample for 1750 ns (3.6 s a cycle, two samples at once), startup 54 s for 1.2 us. Both long decks are under the 200 s budget. An earlier timing of 215 s and 232 s was made while other runs shared the cores.
     - the CI log's wall time.
   * - R2-1
     - The next stage keeps the previous residue, so a constant full-scale input times a smaller step than 0.8 V.
     - medium
     - The settle bench alternates +0.8 and -0.8 V and times only full-scale steps that follow a residue of the opposite sign.
     - settle bench, settle_time row.
   * - R2-2
     - Inputs of +-0.15 V exercise only the middle of the output range, where the gain is highest.
     - medium
     - gain_err_pct is the worst slope error between neighbouring levels of one decision, over +-0.76 V of output (the residue of a +-0.78 V input) with d = -1, 0 and +1. The gain that 0.7 % needs over the whole range is now judged by this row on the stage itself; the 43 dB of the swing rows stays only as the check on the output stack of DR-4, not as an allowance for the gain error.
     - gain bench, gain_error row.
   * - R2-3
     - Settling, DC gain and phase margin can be signed off on the schematic although they are required on the extracted OTA.
     - high
     - The OTA core, its C_U pair and its trim DAC are drawn in Magic (layout/ota.tcl) as one cell, ota. signoff/ronresidue.toml lists ota with its layout key, so every stage bench runs the extracted OTA. signoff still prints "met on the schematic" there, because the rest of the stage is schematic, and the README says which blocks were extracted. signoff/ota.toml (kind analog) gives the drawn OTA DRC, LVS, extraction and its dc_gain_drawn row at every corner.
     - settle, ota_ac and loop rows in signoff/ronresidue.toml on the extracted OTA; signoff/ota.toml.
   * - R3-1
     - The output stack ran out of gain at fast, hot and low supply: 56.0 dB (ota_ac) and -1.03 % of gain error at ff, 1.7 V, 100 C on the first build, with every CI corner met.
     - high
     - ff_hot is a CI corner. The stack was rebudgeted at 1.7 V and 100 C: input pair 80 um lvt at L = 0.3 um (Vdsat near 0.11 V on the 0.17 V left to it), NMOS cascode 240 um at L = 0.8 um, PMOS cascode 215 um at L = 0.5 um, with the bias replicas scaled to the same current densities and finger widths. ff_hot now gives 64.2 dB, 57.2 dB at +-0.4 V a side and -0.59 % of gain error on the extracted OTA. doc/failures/gain-ff-hot.md has the sizings tried.
     - dc_gain, swing_gain_high, swing_gain_low and gain_error at ff_hot; dc_gain_drawn in signoff/ota.toml.
   * - R3-2
     - Start-up did not finish within the 1.2 us run at 1.7 V and 100 C.
     - high
     - The run and its bands are unchanged. The first run on the resized OTA failed at tt because the bench ends on a phi2 fall, where the larger cascode gates kick vcn by 7 mV, and the bands were read from that last sample. The final values are now read at the last check, in the phase of every other check (doc/failures/startup-final-sample.md). A larger vbn decoupling capacitor (two 30 um units for one 15 um unit) was tried and slowed the start from 597 to 717 ns at tt, so vbn keeps its 15 um unit. The tail replica loop settles within the run at every corner and crossing.
     - startup row at all five corners, ff_hot included; the startup bench at tt, 1.7 V, 100 C among the crossings (doc/crossings.md).
   * - R3-3
     - One unit of C_U lowers the crossover by 10 to 12 % and buys less than a degree, against a rebalanced array without C_U; the module predicted a crossover 2.2 times the bench's.
     - high
     - ``make cu-sweep`` regenerates the array at each C_U (Cf = Cs + 2 C_U, Cd = C_U; Cf = Cs and Cd = 0 at zero) and runs loop and settle at tt and ss_hot. One unit costs 9.4 % of crossover and 0.69 ns of settling at tt (10.8 % and 1.10 ns at ss_hot) and moves the margin by +0.7 and +0.3 degrees. C_U stays at one unit. It was chosen as the smallest C_U above 2 Cgd1 from the operating point, but the pz bench later found that the input device's channel charge couples its gate to the cascode node through about 60 fF, so the OTA's own zero pair is in the right half plane with one unit (ota_zero_lhp, doc/cu_sweep.md). The module now takes the measured load and gate capacitance, and its in-stage crossover and margin are within 4.7 % and 0.8 degrees of the sweep at tt and ss_hot, with both slopes of the sweep's sign (doc/failures/tf-model-crossover.md).
     - ``make cu-sweep``, recorded in doc/cu_sweep.md; tests/test_ota_tf.py against the sweep's figures; tf_model at every corner.
   * - R3-4
     - The settling had a slow component of 1.9 to 2.0 ns at ss_hot against 1.41 ns from the loop's crossover, and each output carried about 0.4 pF more than planned, much of it switch junctions.
     - high
     - The fit of the settle waveform (``make settle-budget``, doc/settling.md) gives at ss_hot a start of 1.8 ns, 2.0 ns of slewing at 0.19 V/ns and one constant of 1.86 ns from 10 % down to 0.1 %, against 1/(2 pi fc) = 1.48 ns from the loop bench's 108 MHz there. At tt, ff_cold and ff_hot the fitted constant is within 10 % of the crossover's, and at ss_cold it is 68 % slower (1.56 against 0.93 ns), so the slow part comes with slow process, not with temperature or swing. The gating drivers were buffered, because the reset gate released about 2 ns after phi2 at ss_hot (doc/failures/reset-driver-slow.md), and the output switches are drawn in fingers with the output on the shared strips, which halves their junction there without changing their size (the loop crossover at tt rose from 120.0 to 124.7 MHz, and ss_hot went from 13.32 to 13.00 ns). ss_hot settles in 13.0 ns on the extracted OTA, which meets the 13 ns aim with no margin. An ngspice .pz of the closed stage did not finish, within 5 minutes on the schematic before drawing nor within 30 minutes on the loop bench's network with the extracted OTA at ss_hot (poles only), so the pole is not named from it (pending stage_pz).
     - settle_time and reset_output at all five corners on the extracted OTA; ``make settle-budget``.
   * - R3-5
     - The corners' capacitor ratio error reached no transistor bench.
     - medium
     - The MDAC takes a parameter cratio that widens each Cs unit so that Cs/Cf moves by exactly 1 + cratio (the kit's edge term kept out of the ratio), and the function bench passes the corner's cratio to it. The gain bench stays at cratio = 0.
     - function row at every corner.
   * - R3-6
     - The gain error left 0.09 pp for the layout.
     - medium
     - The aim of 0.5 % at the worst corner before drawing was not reached after seven sizings (best -0.59 % at ff_hot on the extracted OTA). The first extraction moved the gain error at tt from -0.36 to +0.53 %: Magic extracts 1.17 fF between the plates of each drawn MIM unit, which only the C_U pair had, and one input gate track ran beside outm (1.74 fF). The array now carries the drawn unit's extracted terms in every group, and a vss track shields the gates from the cascode row (doc/failures/extracted-cu-fringe.md). No output crosses a summing node inside the OTA, and the extracted coupling from either output to either gate is under 0.02 fF.
     - gain_error on the extracted OTA at every corner; the aim is listed on signoff/pending.
   * - R4-1
     - Mending the DC gain at ff_hot need not mend its gain error, which follows about 1/A.
     - high
     - Each stack change was judged on the gain and settle benches together. ff_hot gives 64.2 dB and -0.59 %, above the 59.5 dB that 0.7 % needed with the old profile. The 62.5 dB named for the 0.5 % aim is met, but the gain at the swing edges (57.2 dB at +-0.4 V a side) still limits the gain error to -0.59 %.
     - gain_error and dc_gain at ff_hot.
   * - R4-2
     - Two drawn cells would leave the C_U routes out of the simulation.
     - high
     - One cell, ota, with the gate nets (inp, inm) and the C_U plates on the summing-node side (cup, cum) as separate labelled ports. The stage joins them and the loop bench injects between them. Only ota is listed, in both configurations.
     - LVS of ota; the loop, settle and gain benches on the extracted OTA.
   * - R4-3
     - The planted C_U fault patched the OTA schematic, which no bench simulates once the OTA is drawn.
     - high
     - The circuit fault is now a charge-balance slip in tools/gen_mdac.py (Cf = Cs + C_U), caught by gain_error. The layout fault swaps the labels of the two C_U top plates in layout/ota.tcl, so each output's C_U lands on its own side, and LVS catches it.
     - faults checks of both configurations.
   * - R4-4
     - Lightening the output node pulls against reset_output.
     - medium
     - reset_output was run at all five corners after each change. No output switch was resized. Fingering them moved reset_output at ss_cold from 4.27 to 4.42 mV, still under 5 mV. The summing nodes' drift in the non-overlap gap is left as the first build met it (DR-2).
     - reset_output at every corner.
   * - R4-5
     - The first C_U sweep left the array as it was.
     - medium
     - Each sweep point regenerates the array with the charge balance exact and prints the loop bench's beta (0.361 without C_U, 0.351 with one unit at tt).
     - ``make cu-sweep``.
   * - R5-1
     - The passive CMFB had no loop gain in phi2: its return ratio at 100 kHz was +1.0 dB at tt and -5.9 dB at ff_hot, and over 64 mismatch samples the output common mode spread from 0.855 to 0.935 V, with one sample out of the offset bench's band at tt and ss_hot.
     - high
     - An error amplifier behind the switched-capacitor sense. The sense capacitors and refresh capacitors now sense the output common mode with no level shift onto one 8/2 um gate, and a five-transistor amplifier (10 uA, gain about 50) compares it with VCM and drives the load gates in phi2, holding them on a 1 pF capacitor in phi1. Its cascoded PMOS mirror replicates the OTA load, so its parked output is where the load gates need it. A 10 kohm resistor in series with the capacitor puts a zero near 16 MHz. The OTA, and so its layout, is unchanged. Return ratio 39.6 to 50.4 dB at 100 kHz and 57.6 to 73.3 degrees at the single crossover. doc/failures has the four steps (passive CMFB, sense-node kick, crossover, offset integrated in phi1).
     - loop bench: project row cm_loop_gain (20 dB at every corner) and cm_phase_margin; startup, which now holds the CMFB amplifier's output in its bias band; the offset bench at tt and ss_hot with 16 samples and ``make offset64`` at tt, recorded in doc/mismatch.md with the output common mode of every sample.
   * - R5-2
     - The gain error had 0.04 pp of margin under mismatch at ff_hot (-0.544 to -0.656 % over 8 samples).
     - medium
     - R5-1 holds the output common mode. The row is met, but the wider sampling gates of R5-3 cost about 0.045 pp at ff_hot (nominal -0.575 to -0.620 %), so the worst of 8 samples is -0.677 %, 0.023 pp inside the limit. The 0.5 % aim stays open.
     - project row gain_error_mismatch: the gain bench at ff_hot with 8 samples, every sample within 0.7 %.
   * - R5-3
     - Near Nyquist the sampling gates (2/10 um) made HD3 of -55.0 dBc at tt, -57.1 at ff_hot and -46.9 dBc at ss_hot, because their level-dependent R_on is a level-dependent delay.
     - medium
     - The sampling gates are 4/28 um, which cuts the spread of R_on(0.9 V + u) + R_on(0.9 V - u) at ss_hot from 970 to 277 ohm. A half-size dummy pair on every bottom plate takes up the channel charge that the wider gates left there, which had raised the output at the phi2 edge to 10.9 mV at ss_cold (doc/failures/sampling-gates-phi2-edge.md). HD3 now meets -54 dBc at tt, ss_hot and ff_hot (doc/nyquist.md). At ss_cold, outside the record's corners, it is -46.8 dBc, which stays open (nyquist_ss_cold). The fitted aperture delay is within 0.3 ns of the phi1e edge at the record's corners. It was not found at 0.6 to 1.07 ns after the edge.
     - ``make nyquist`` (coherent 12.0 MHz sine, tt, ss_hot, ff_hot) with measure/fft.py and its tests; reset_output and settle_time at every corner.
   * - R5-4
     - The model's inputs can't be read by device name from the extracted OTA.
     - medium
     - Neither bench reads a device by name. The pz bench takes gm1, gm3, the node capacitances and the channel-charge couplings from admittances with nodes held (doc/pz.md), and the model bench takes the array's capacitances from summing-node admittances and the OTA's gain from the input that holds each output level (doc/model.md). Both run on the extracted OTA, and the other blocks in them are schematic, as their comments in signoff/ronresidue.toml say.
     - tf_model, model_gain_error and model_gain at every corner.
   * - R6-1
     - A model that counts capacitor units reads the finite-gain error about 25 % low.
     - high
     - mdac is a listed cell, and the model bench stops when the array in its netlist lacks any of its six capacitor groups. beta is measured in phi2 from the summing node's admittance (0.328 to 0.359 over the corners). A(v) comes from the ota_ac circuit held at 21 output levels that include the gain bench's, sloped between neighbouring levels, and the model's gain error is measured by measure/gain.py on the gain bench's own levels. Listing mdac left the loop, gain, settle, startup and function figures at tt unchanged. A first fit without the comparators' kickback read 0.12 pp short at tt, so the input network's block run holds the sub-ADC (doc/failures/model-kickback.md).
     - tests/test_model_fit.py and tests/test_stage_model.py (a known A and beta, a factor of 2, a sign, a netlist without its array); model_gain_error at every corner.
   * - R6-2
     - The pz bench has no time bound, and a fit seeded from the module returns the module.
     - high
     - The pz bench runs poles and zeros as two .pz runs of 2 minutes each, and fits the loaded OTA's .ac sweep to 100 GHz with five poles from starting values that come from the sweep itself, failing above 0.1 % rms. On the loaded OTA .pz has never given roots that return the sweep, so every found figure is a fit and is printed as one. The fit is tested on a known function with a doublet and a right-half-plane zero pair, started 2 times and 0.5 times off. The module agrees with the fit within 0.16 to 0.70 % (doc/pz.md). The closed stage's .pz was not run again (stage_pz).
     - tf_model at every corner; tests/test_ratfit.py; the pz bench's minutes (10) and its time at tt (4.1 minutes, commit 2db294d).
   * - R6-3
     - Neither the CMFB's share of the load nor its sense capacitance can reach 20 dB of return ratio, because the tail in triode at ff_hot pulls on the output common mode through Cf and C_U.
     - high
     - The tail was left as it is: a single-device sweep at 500 uA and ff, 100 C gave 300 uS of output conductance for a 1000/1 um tail at 0.15 V and 150 uS at 0.2 V, and a cascoded tail has no headroom under a 0.5 V output. The gain that the tail takes away is given back by the amplifier of R5-1, whose small input gate also keeps the refresh fast (40 fF of refresh against about 0.2 pF on the sense node), so start-up did not slow (637 ns worst, as before).
     - cm_loop_gain and cm_phase_margin at every corner, with startup, reset_output, settle_time and gain_error run after each change.
   * - R6-4
     - The trim decision has about 0.4 ns of real timing that the flow can't see.
     - medium
     - The subadc bench prints cmp_delay_ns, the worse edge from the phi2 fall to cmp, under a project row of 1.0 ns. It is 1.18 ns at ss_cold and 1.14 ns at ss_hot, and three changes to the gates around the comparator reached 1.06 ns, so that row stays open (doc/failures/cmp-delay-slow-corners.md). The flow's SDC puts cmp 40 - 1.5 + 1.18 ns after the phi1 rise. The trim logic now captures cmp in a flop with nothing before its input and acts on it a cycle later, keeping 34 cycles, because the first routed pass missed setup by 0.79 ns (doc/failures/cmp-capture-setup.md).
     - flow_setup, flow_hold and flow_violations; cmp_delay at every corner; the logic bench's cases with CMP_DELAY at 1.45 ns.
   * - R6-5
     - A planted fault can't be caught through the model's rows as written.
     - high
     - The model bench prints its own gain error, which the project row model_gain holds within 0.7 % at every corner. The planted fault generates the array for two units of C_U against the one drawn, a slip that the model reads through its capacitance run: the model reads -6.9 to -7.1 % and the transistors -6.9 to -7.2 % (doc/model.md), so model_gain fails while model_gain_error stays met. A ten times wider summing-node switch, the first candidate, moved the gain error by only 0.03 pp.
     - the faults check (fault_model_figure); the figures with and without the fault in doc/model.md and the datasheet.
   * - R7-1
     - Three documents said that C_U keeps the OTA's own zero in the left half plane, while the pz bench fits the zero pair at 2.4 to 3.8 GHz in the right half plane at every corner with one unit (3.13 +- 1.68j GHz at tt).
     - high
     - The datasheet's opening, the OTA netlist's comment on C_U and the README say what the pz bench and the C_U sweep measured: one unit clears 2 Cgd1 of the operating point, the input device's channel charge adds about 60 fF of gate-to-drain coupling, the pair lies 25 to 31 times above the loop crossover, and one unit costs 0.45 to 0.90 ns of settling. The operating point at which C_U earns its place is a later design step, and ota_zero_lhp stays pending with its analysis.
     - README, doc/datasheet.md, doc/cu_sweep.md and circuits/ota.spice read against the tf_model row's fit (doc/pz.md) and ``make cu-sweep``.
   * - R7-2
     - The sampling gates set the spur near Nyquist: HD3 of -46.8 dBc at ss_cold, with an R_on sum spread of 861 ohm for the 4/28 um lvt gates, and the model's SFDR stretch at 50.0 dB there.
     - high
     - One clock-boosted gate per input (circuits/boost.spice) drives the NMOS halves of its two sampling gates about 0.8 vdd above the input through phi1, and the PMOS halves stay, so each switch is still a transmission gate. The switch bench prints the R_on sum's spread at every corner under the project row sampling_ron_spread (150 ohm), and the near-Nyquist record gives HD3 of -61.3 to -82.5 dBc over the five corners (doc/nyquist.md). The NMOS dummies were dropped (doc/failures/booster-nmos-dummies.md). The comparators' kick was found to be sampled with the input and now comes after the top plates open (doc/failures/comparator-kickback-in-sample.md), which took the gain error's worst corner from -0.62 to -0.37 %. The model's SFDR stretch is 59.6 to 62.2 dB, on spurs other than HD3 (sfdr_stretch pending).
     - sampling_ron_spread, reset_output, settle_time, gain_error, gain_error_mismatch, function, offset_trimmed and startup at every corner; the stretch row sfdr; ``make nyquist`` at the five corners.
   * - R7-3
     - The gain error's worst mismatch sample at ff_hot had 0.023 pp of margin, and the array that sets it was never drawn.
     - high
     - This issue's share is the margin: gain_error_mismatch now runs 16 samples at ff_hot, and its worst sample is well inside the 0.6 % aim (README's run). The drawn array, with its own configuration and the gain rows on its extraction, is the next design step (R8-1 to R8-4).
     - gain_error_mismatch (16 samples at ff_hot); the drawn array's configuration when it lands.
   * - R7-4
     - CI's cost leaves little room on a smaller machine: 22 min 29 s of wall time and 162 min 40 s of CPU on 8 cores.
     - high
     - Not done yet. The wall and CPU time of each sign-off run are written beside the README's run, and ci_time stays pending until the 120 minutes of CPU are met.
     - the wall and CPU time beside the README's run.
   * - R7-5
     - The logic bench's residual bound took the comparator's offset with its sign, too tight on one side for a negative offset (held-out case: 2.026 mV, -23.5 mV, 0.77 ns late, code 18, residual -0.474 mV against 0.463 mV).
     - low
     - The logic bench checks the residual within 0.5 LSB of the comparator's offset referred to the OTA input (its offset over the calibration's rate and integration time), not of zero, and shifts the ends of the trim's reach by the same amount, because a trial keeps its bit while the integrated offset exceeds the comparator's offset. With the old bound, 3 of the new cases failed.
     - logic_bench: the held-out search and cases one step either side of boundaries 0, 16 and 32 with +-30 mV of comparator offset, 122 searches with no failure.
   * - R8-3
     - Between the phi2 fall and the phi1 rise each bottom plate floats at its phi2 level, so a gate boosted to vin + VDD could stand 2.4 to 2.6 V above a plate at the opposite extreme for 0.1 to 0.2 ns.
     - high
     - The booster's gate rises only as fast as its capacitor's bottom plate follows the input, so the sampling gate stays under 1.6 V against such a plate. The settle bench, whose samples alternate between full scale of either sign so that every plate starts phi1 from the opposite extreme, reads the worst gate voltage against source or drain of every device in both boosters of the stage and of the next stage (measure/stress.py), held by the project row gate_stress (1.95 V). Meeting it at ff_cold, where the supply is 1.9 V, took twelve recorded steps on the booster's control edges (doc/failures/booster-turn-on-stress.md), judged with reset_output and settle_time.
     - gate_stress, reset_output and settle_time at every corner; ``make crossings`` with the settle bench at ss_cold_high_vdd and ff_cold_high_rc.
