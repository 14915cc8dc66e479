switch: R_on of the lvt transmission gates and the top-plate nfet from 0.4 to 1.4 V

.include circuits/tgate.spice

* SUPPLIES
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* SWEPT NODE
* Each switch carries 1 mV from its own source, so R_on is 1 mV over that source's current.
vx a 0 0.9

* DEFAULT, SMALL AND LARGE GATES
xdefault a bdefault en enb vdd 0 tgate
vdefault bdefault a 1m
xsmall a bsmall en enb vdd 0 tgate wn=2 wp=10
vsmall bsmall a 1m
xlarge a blarge en enb vdd 0 tgate wn=16 wp=80
vlarge blarge a 1m

* TOP-PLATE NFET
xtop a en btop 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vtop btop a 1m

.control
set num_threads=1
dc vx 0.4 1.4 0.005

let ron = -1m/i(vdefault)
let ron_small = -1m/i(vsmall)
let ron_large = -1m/i(vlarge)
let ron_top = -1m/i(vtop)

* Sweep points 100 and 60 are 0.9 V (VCM) and 0.7 V (VCMI)
let ron_at_vcm = ron[100]
let ron_at_vcmi = ron[60]
let small_at_vcm = ron_small[100]
let large_at_vcm = ron_large[100]
let top_at_vcmi = ron_top[60]
let ron_max = vecmax(ron)
let small_max = vecmax(ron_small)
let large_max = vecmax(ron_large)

* Peak location of the default gate
let peak_index = 0
let k = 0
let n = length(ron)
while k < n
  if ron[k] >= ron_max
    let peak_index = k
  end
  let k = k + 1
end
let ron_peak_v = v(a)[peak_index]

echo "ron_max_ohm = $&ron_max"
echo "ron_peak_v = $&ron_peak_v"
echo "ron_at_vcm_ohm = $&ron_at_vcm"
echo "ron_at_vcmi_ohm = $&ron_at_vcmi"
echo "ron_small_max_ohm = $&small_max"
echo "ron_small_at_vcm_ohm = $&small_at_vcm"
echo "ron_large_max_ohm = $&large_max"
echo "ron_large_at_vcm_ohm = $&large_at_vcm"
echo "ron_top_at_vcmi_ohm = $&top_at_vcmi"
.endc
.end
