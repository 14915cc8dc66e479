# Start-up bench reading its final values on a clock edge

With the resized NMOS cascode the startup bench failed at tt ("still outside the bands at the end of the run"). Its bias bands were taken from the value at the last sample, and the 1.2 us run ends on a phi2 fall, where the cascode gates' charge kicks vcn by 7 mV and vbn by 2 mV for about 2 ns. Every check, read 2 ns before a phi2 fall, was then 7 mV from that sample although vcn had settled.

Fix: measure/startup.py reads the final values at the last check, in the same phase as every other check. The run length and the bands are unchanged. A bias that still moves between the last two checks fails as before (tests/test_conversion.py).
