# Estimated wire loads in the drawn trim DAC

The first LVS of the drawn OTA stopped before comparing, because the trim DAC's schematic still held its two estimated wire capacitors (cwp, cwm on the cascode nodes), which can't be drawn. Those loads are now in the extracted netlist itself, so the estimates were removed from circuits/trimdac.spice.
