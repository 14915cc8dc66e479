ronresidue pz bench, differential transfer function of the loaded OTA to 100 GHz
.include benches/pz_circuit.inc
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=12
ac dec 40 1k 100g
let h = v(outp) - v(outm)
wrdata pz_ac.dat real(h) imag(h)
.endc
.end
