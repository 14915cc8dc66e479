# Time step too small in the sub-ADC bench

The sub-ADC bench stopped at 98.45 ns at typical with "timestep too small", with the trouble reported on an idle source, where phi1e and another bench edge fell on the same instant. Gear integration, reltol = 1e-4 and a smaller maximum step did not help.

Fix, in the bench only: phi1e is 10 ps late (50 % points at 0.51 and 18.51 ns). This is a workaround, not a cause found, and the stage benches do not need it so far.
