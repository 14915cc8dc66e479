# d_cosim image path lower-cased

The first run of .ci/run in a fresh clone hung in the d_cosim smoke test. The clone sat in a folder with capital letters, and ngspice lower-cases the string in sim_args, so the shim could not open the compiled image ("Unable to open input file") and the logic never ran. The stage benches were not affected, because signoff links the image into each run folder under a lower-case name.

Fix: the test copies the image beside its deck as ./trim_sar.vvp, runs ngspice with no standard input and stops it after 120 s.
