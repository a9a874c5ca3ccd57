* Tap dummy: gate devices with the charge of the prescaler clock input within 5 %
.subckt tap_dummy in vdd vss
Nmp1 vdd in vdd vdd pmos_rvt l=20n nfin=4
Nmn1 vss in vss vss nmos_rvt l=20n nfin=3
.ends tap_dummy
