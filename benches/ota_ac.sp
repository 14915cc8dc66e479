ronresidue OTA open-loop AC, DC loops closed through 1e9 H
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/tgate.spice
.include circuits/bias.spice

.include benches/ota_env.inc

.control
set num_threads=1
op
let vocm = (v(outp)+v(outm))/2
let vicm = (v(inp)+v(inm))/2
let vod = v(outp)-v(outm)
echo "vocm_v = $&vocm"
echo "vicm_v = $&vicm"
set cmok = 0
if (abs(vocm - 0.9) lt 0.05) & (abs(vicm - v(vcmi)) lt 0.02)
  set cmok = 1
end
set vocm_text = "$&vocm"
set vicm_text = "$&vicm"
ac dec 20 1k 10g
let a = (v(outp)-v(outm))/(v(inp)-v(inm))
let adb = db(a)
meas ac dc_gain_db find adb at=10k
meas ac ugbw_hz when adb=0
let ugbw_mhz = ugbw_hz/1e6
let ph = 180/pi*cph(a)
meas ac ph_at_ugbw find ph at=ugbw_hz
set gain_text = "$&dc_gain_db"
wrdata ota_ac.dat adb ph
set ugbw_text = "$&ugbw_mhz"

* gain with the outputs at +-0.4 V a side
alterparam vod_target=0.8
reset
op
ac dec 20 1k 10g
let a = (v(outp)-v(outm))/(v(inp)-v(inm))
let adb = db(a)
meas ac gain_high find adb at=10k
set high_text = "$&gain_high"
alterparam vod_target=-0.8
reset
op
ac dec 20 1k 10g
let a = (v(outp)-v(outm))/(v(inp)-v(inm))
let adb = db(a)
meas ac gain_low find adb at=10k
set low_text = "$&gain_low"

if $cmok
  echo "dc_gain_db = $gain_text"
  echo "ugbw_mhz = $ugbw_text"
  echo "gain_swing_high_db = $high_text"
  echo "gain_swing_low_db = $low_text"
else
  echo "error: common mode out of band, vocm = $vocm_text vicm = $vicm_text"
end
.endc
.end
