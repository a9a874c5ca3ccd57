.subckt bbpd_input in vdd vss
Nlo vss in vss vdd pmos_lvt l=40n nfin=2
.ends bbpd_input
