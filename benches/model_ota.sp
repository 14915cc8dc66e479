ronresidue stage model: OTA input that holds each differential output across the output range
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/tgate.spice
.include circuits/bias.spice

.include benches/ota_env.inc

* the input that holds each level is a few hundred uV and its steps between neighbouring levels a
* few tens, so the operating point is solved far below the default tolerances
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1

* OUTPUT LEVELS
* zero, then each magnitude with both signs: the gain bench's levels and a grid over the whole
* range for the model's polynomial
compose magnitudes values 0.1 0.2 0.3 0.34 0.4 0.5 0.6 0.7 0.76 0.8
let count = 2*length(magnitudes) + 1
let index = 0
while index lt count
  let target = 0
  if index gt 0
    let target = magnitudes[floor((index - 1)/2)]*(1 - 2*((index - 1) % 2))
  end
  alterparam vod_target = $&target
  reset
  op
  let vod = v(outp)-v(outm)
  let vid = v(inp)-v(inm)
  let vocm = (v(outp)+v(outm))/2
  let vicm = (v(inp)+v(inm))/2
  if (abs(vocm - 0.9) gt 0.05) | (abs(vicm - v(vcmi)) gt 0.02)
    echo "error: common mode out of band at $&target V, vocm = $&vocm vicm = $&vicm"
    quit 1
  end
  echo "level: vod $&vod vid $&vid vocm $&vocm"
  let index = index + 1
end

* TRIM DIRECTION
* the input that holds zero output at both ends of the code range, rounding unit off
alterparam vod_target = 0
alterparam round_on = 0
alterparam code = 0
reset
op
let lowest = v(inp)-v(inm)
set lowest_text = "$&lowest"
alterparam code = 31
reset
op
let highest = v(inp)-v(inm)
echo "trim: code_0 $lowest_text code_31 $&highest"
.endc
.end
