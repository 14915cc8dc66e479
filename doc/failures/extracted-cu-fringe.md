# Gain error of the first extracted OTA

With the drawn OTA in the stage the gain error at tt went from -0.36 % to +0.53 % (gain bench). Two capacitances in the extracted netlist (`signoff extract signoff/ota.toml ota`) sat beside C_U, from an output to the summing node of the opposite side, where the array had nothing to balance them:

- Magic extracts 1.17 fF between the plates of every drawn MIM unit, outside the MIM layer, so each C_U was 1.17 fF larger than the array's Cd.
- The input quad's inm gate track ran 1 um from the NMOS cascode row's outm track, 1.74 fF on one side only.

Fix: tools/gen_mdac.py gives each capacitor group of the array the same extracted terms per unit (plate to plate, and each plate to the substrate), so the array is what the drawn units will be. The upper quad's gate tracks end with vss, which shields them from outm (inm to outm now 10 aF). The gain error at tt is -0.34 % on the extracted OTA.
