* Antenna model for the benches: 50 ohm radiation resistance with pad and ESD capacitance

.subckt frotx_antenna pad vss
rrad pad vss 50
cpad pad vss 0.5p
.ends frotx_antenna
