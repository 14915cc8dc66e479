# Slow output-reset release at ss_hot

After the OTA was resized, the settle waveform at ss_hot showed the output held for about 2 ns after phi2 rose. The reset gate's enable (rst_enb) came straight from an AOI22 that drives the gates of the 240 um PMOS reset devices, so it rose slowly at ss, 1.7 V, 100 C.

Fix: every gating signal of the array now comes through an inverter pair sized for its load (the reset driver ends in an 8/16 um inverter). The schematic settle bench at ss_hot went from 13.42 to 12.82 ns, and reset_output stayed under 5 mV at all five corners.
