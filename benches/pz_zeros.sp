ronresidue pz bench, zeros of the loaded OTA
.include benches/pz_circuit.inc
rdrive drive 0 1k

.control
set num_threads=1
set numdgt=12
pz drive 0 outp outm vol zer
print all
.endc
.end
