* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 10meg
vrefp vrefpsrc 0 1.3
rrefp vrefpsrc vrefp 25
vrefn vrefnsrc 0 0.5
rrefn vrefnsrc vrefn 25
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 25

* CLOCKS
* the run starts t0 into a cycle, inside phi1 with the outputs reset
vphi1 phi1s 0 pulse({vdd} 0 {19n-t0} 100p 100p {period-18.7n} {period})
vphi1b phi1bs 0 pulse(0 {vdd} {19n-t0} 100p 100p {period-18.7n} {period})
vphi1e phi1es 0 pulse({vdd} 0 {18.5n-t0} 100p 100p {period-18.2n} {period})
vphi1eb phi1ebs 0 pulse(0 {vdd} {18.5n-t0} 100p 100p {period-18.2n} {period})
vphi2 phi2s 0 pulse(0 {vdd} {20.5n-t0} 100p 100p {period-21.6n} {period})
vphi2b phi2bs 0 pulse({vdd} 0 {20.5n-t0} 100p 100p {period-21.6n} {period})
vphi2e phi2es 0 pulse(0 {vdd} {20.5n-t0} 100p 100p {period-22.1n} {period})
vphi2eb phi2ebs 0 pulse({vdd} 0 {20.5n-t0} 100p 100p {period-22.1n} {period})
rphi1 phi1s phi1 100
rphi1b phi1bs phi1b 100
rphi1e phi1es phi1e 100
rphi1eb phi1ebs phi1eb 100
rphi2 phi2s phi2 100
rphi2b phi2bs phi2b 100
rphi2e phi2es phi2e 100
rphi2eb phi2ebs phi2eb 100

* STAGE
* nominal capacitor ratio unless a deck sets stage_cratio again after this file
.param stage_cratio=0
xdut vdd 0 vinp vinm voutp voutm vrefp vrefn vcm iref phi1 phi1b phi1e phi1eb phi2 phi2b
+ cal hold round trim0 trim1 trim2 trim3 trim4 dhi dlo cmp stage cratio={stage_cratio}
rinp vinps vinp 50
rinm vinms vinm 50

* NEXT STAGE
* its own supply, so the stage's power is read from vdd alone
vddl vddl 0 {vdd}
* sampling in this stage's phi2, top plates open at phi2e
vcmil vcmils 0 0.83
rcmil vcmils vcmil 100
vzero zero 0 0
xload vddl 0 voutp voutm vrefp vrefn vcm vcmil ltopp ltopm loutp loutm phi2 phi2b phi2e phi2eb
+ phi1 phi1b ldhi ldlo zero zero mdac
rltp ltopp vcmil 1g
rltm ltopm vcmil 1g
rlop loutp vcm 200
rlom loutm vcm 200
xlsub vddl 0 voutp voutm vrefp vrefn loutp loutm phi2e phi1 zero ldhi ldlo lcmp subadc

* STARTING STATE
* the CMFB sense node floats behind its capacitors, which hold no voltage, so it gets 1 Gohm to
* the output common mode; the load gates are held in phi1, so they get 1 Gohm to the amplifier's
* parked output; 200 us against a run of 2 us
ecmfb ncmfb 0 value={(v(voutp) + v(voutm))/2}
rcmfb ncmfb xdut.xcmfb.sense 1g
rcmfbg xdut.cmfb xdut.xcmfb.amir 1g
