ronresidue OTA input-referred noise, open loop with the DC loops closed through 1e9 H
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/tgate.spice
.include circuits/bias.spice

.include benches/ota_env.inc

.control
set num_threads=1
op
let vocm = (v(outp)+v(outm))/2
if abs(vocm - 0.9) gt 0.05
  echo "error: output common mode $&vocm V"
  quit 1
end

* one input source only, so the input-referred density is the differential one
alter vacm acmag=0
alter vacp acmag=1
noise v(outp,outm) vacp dec 20 1k 10g 1
setplot noise1
* ngspice's meas does not read noise plots, so the densities are picked by index
let freq = real(frequency)
foreach target 1meg 10meg 100meg
  let index = 0
  while freq[index] lt $target*0.999
    let index = index + 1
  end
  let density_nv = inoise_spectrum[index]*1e9
  echo "vn_nv_$target = $&density_nv"
end
wrdata noise.dat inoise_spectrum onoise_spectrum
setplot noise2
print inoise_total onoise_total
.endc
.end
