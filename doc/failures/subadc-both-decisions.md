# Both decisions high at the corners

At ss_cold, ss_hot and ff_cold the sub-ADC bench saw dhi and dlo high together for one gate delay while a comparator flipped, because q and qb of a StrongARM latch are both high for that moment. The DAC would then connect a capacitor to both references.

Fix: dlo takes the high comparator's output directly, and each of dhi and dlo waits for the other to fall.
