# Trim DAC unit sources drawn 2^k times too wide

The layout script passed the schematic's total width to the kit's generator for the trim DAC's bit sources (xs1 to xs4), but the generator takes w per finger. LVS (`signoff extract signoff/ota.toml ota`) found xs4 at W = 256 um against 16 um, and xs1 to xs3 wrong in the same ratio.

Fix: every unit source is drawn with w = 1 and nf = 2^k, as the schematic states. The next extraction matched.
