.subckt prescaler_input in vdd vss
Nmp4 vdd in vdd vdd pmos_rvt l=20n nfin=2
.ends prescaler_input
