.subckt stage vdd vss vinp vinm voutp voutm vrefp vrefn vcm iref phi1 phi1b phi1e phi1eb phi2 phi2b
+ cal hold round trim0 trim1 trim2 trim3 trim4 dhi dlo cmp cratio=0

xbias vdd vss iref vbn vcn vcp vbp vbtrim vcmi bias
xota vdd vss topp topm topp topm voutp voutm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3 trim4 round ota
xcmfb vdd vss voutp voutm vcm vbn vcp cmfb phi1 phi1b phi2 phi2b cmfb
xmdac vdd vss vinp vinm vrefp vrefn vcm vcmi topp topm voutp voutm phi1 phi1b phi1e phi1eb phi2 phi2b
+ dhi dlo cal hold mdac cratio={cratio}
xsubadc vdd vss vinp vinm vrefp vrefn voutp voutm phi1e phi2 cal dhi dlo cmp subadc

* WIRE LOADS
* block-to-block routing
cwvoutp voutp vss 15f
cwvoutm voutm vss 15f
cwtopp topp vss 4f
cwtopm topm vss 4f
cwcmfb cmfb vss 5f
.ends stage
