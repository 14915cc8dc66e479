ronresidue trim DAC range and step at the OTA input, every code forced
.include circuits/ota.spice
.include circuits/cmfb.spice

.include benches/ota_env.inc

.control
set num_threads=1
alterparam round_on=0
let offsets = vector(32)
let code = 0
while code lt 32
  alterparam code = $&code
  reset
  op
  let vocm = (v(outp)+v(outm))/2
  if abs(vocm - 0.9) gt 0.05
    echo "error: output common mode $&vocm V at code $&code"
    quit 1
  end
  let offsets[code] = v(inp)-v(inm)
  let code = code + 1
end
let steps = offsets[1,31] - offsets[0,30]
let range_mv = abs(offsets[31] - offsets[0])*1e3
let lsb_mv = maximum(abs(steps))*1e3
let lsb_min_mv = minimum(abs(steps))*1e3
let monotonic = maximum(steps) lt 0 | minimum(steps) gt 0
set range_text = "$&range_mv"
set lsb_text = "$&lsb_mv"
set lsb_min_text = "$&lsb_min_mv"
set monotonic_text = "$&monotonic"
let offset16 = offsets[16]
set offset16_text = "$&offset16"

alterparam round_on=1
alterparam code=16
reset
op
let round_mv = abs(v(inp)-v(inm) - $offset16_text)*1e3

echo "range_mv = $range_text"
echo "lsb_mv = $lsb_text"
echo "lsb_min_mv = $lsb_min_text"
echo "monotonic = $monotonic_text"
echo "round_mv = $&round_mv"
.endc
.end
