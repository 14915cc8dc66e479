ronresidue OTA small-signal values for the transfer-function model
.include circuits/ota.spice
.include circuits/cmfb.spice

.include benches/ota_env.inc

.control
set num_threads=1
op
let vocm = (v(outp)+v(outm))/2
if abs(vocm - 0.9) gt 0.05
  echo "error: output common mode $&vocm V"
  quit 1
end
let gm1 = @m.xota.xm1p.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds1 = @m.xota.xm1p.msky130_fd_pr__nfet_01v8_lvt[gds]
let cgd1 = abs(@m.xota.xm1p.msky130_fd_pr__nfet_01v8_lvt[cgd])
let cgs1 = abs(@m.xota.xm1p.msky130_fd_pr__nfet_01v8_lvt[cgs])
let gm3 = @m.xota.xm3p.msky130_fd_pr__nfet_01v8[gm]
let gmb3 = @m.xota.xm3p.msky130_fd_pr__nfet_01v8[gmbs]
let gds3 = @m.xota.xm3p.msky130_fd_pr__nfet_01v8[gds]
let gm5 = @m.xota.xm5p.msky130_fd_pr__pfet_01v8[gm]
let gds5 = @m.xota.xm5p.msky130_fd_pr__pfet_01v8[gds]
let gm7 = @m.xota.xm7ap.msky130_fd_pr__pfet_01v8[gm] + @m.xota.xm7bp.msky130_fd_pr__pfet_01v8[gm]
let gds7 = @m.xota.xm7ap.msky130_fd_pr__pfet_01v8[gds] + @m.xota.xm7bp.msky130_fd_pr__pfet_01v8[gds]

* cascode node without Cgd1, which the model adds itself. This run is on the schematic, so the 4 fF
* (cascode node), 3 fF (trim DAC) and 10 fF (output) stand in for the drawn wiring
let cp = @m.xota.xm1p.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xota.xm3p.msky130_fd_pr__nfet_01v8[capbs] + abs(@m.xota.xm3p.msky130_fd_pr__nfet_01v8[cgs]) + 4e-15 + 3e-15
let cout = @m.xota.xm3p.msky130_fd_pr__nfet_01v8[capbd] + @m.xota.xm5p.msky130_fd_pr__pfet_01v8[capbd] + abs(@m.xota.xm3p.msky130_fd_pr__nfet_01v8[cgd]) + abs(@m.xota.xm5p.msky130_fd_pr__pfet_01v8[cgd]) + 10e-15

foreach name gm1 gds1 cgd1 cgs1 gm3 gmb3 gds3 gm5 gds5 gm7 gds7 cp cout
  let value = $name
  echo "$name = $&value"
end
.endc
.end
