Design review
=============

The plan was reviewed twice before and during the first build. The first round found DR-1 to DR-9, the second round the cases R2-1 to R2-3. Each finding below gives the failing case, its severity, what we did about it and the test or run that now covers it. Figures quote the bench and corner that produced them. Unless a row says otherwise they come from the sign-off run that ``.ci/run`` made on a clean clone of commit faa3f94; single-corner runs were made with ``signoff sim signoff/ronresidue.toml BENCH --corner C``.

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
     - offset rows (8 samples at tt); trim bench at every corner; the logic's testbench has cases one step either side of a code boundary. The 64-sample make target is not run yet (pending).
   * - DR-6
     - Model and transistors compared at different capacitor ratios, and extracted coupling moves the gain.
     - high
     - Not built yet. The stage model will take cratio = 0 for the compared figure and read beta from the netlist.
     - model_gain_error, pending with the stage model.
   * - DR-7
     - Equation 13 gives a negative C_U at 65 degrees; small C_U buys no phase at the stage's beta; Cgd1 of a wide pair exceeds C_U.
     - high
     - model/ota_tf.py evaluates equation 5 inside the stage network. On the ota_op bench at tt it finds 65 degrees without C_U and sets C_U at the 2 Cgd1 floor (11.6 fF in the run on commit faa3f94), which one MIM unit (20.5 fF) covers. The loop bench reads 90 to 102 degrees.
     - loop bench at every corner. The pz row and the C_U sweep against the loop bench are pending.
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
     - Not built yet: the OTA is not drawn. The rows now print "met on the schematic". When the layout lands, a configuration of kind analog runs settle, ota_ac and loop on the extracted OTA in the stage at every corner to the same limits.
     - pending as ota_analog_config.
