* ----------------------------------------------------------------------------
* bank.spice  behavioural capacitor bank, band code ignored
* ----------------------------------------------------------------------------
.subckt bank tankp tankn band0 band1 band2 band3 band4 vdd vss
Cplus   tankp vss 1f
Cminus  tankn vss 1f
.ends bank
