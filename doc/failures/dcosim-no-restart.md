# d_cosim cannot be restarted within a run

The function deck first ran an operating point, read VBCM, set the CMFB node's starting value with alterparam and restarted with reset. With the trim logic in d_cosim this printed "This VVP simulation has already run and can not be reused", and the logic's outputs stayed at zero through the whole run.

Fix: every deck with the logic runs one transient only. The CMFB node gets a 1 Gohm path to the voltage its sense capacitors hold, so the first operating point finds it, and the offset deck measures the untrimmed offset in the same run before it hands the controls to the logic.
