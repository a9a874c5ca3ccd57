.subckt phase_buf in out vdd vss

* INPUT STAGE
* Every device is at l = 40n, which halves the threshold offset of a minimum-length device.
Nmn1 mid in vss vss nmos_lvt l=40n nfin=3 ; 0.5 to 0.7 fF on the ring node, 4 mV offset, the largest skew term of the path
Nmp1 mid in vdd vdd pmos_lvt l=40n nfin=4 ; one fin more than the n side, whose current is 30 % higher

* OUTPUT STAGE
Nmn2 out mid vss vss nmos_lvt l=40n nfin=5 ; gate input, one tap and wire (1.3 fF) with edges under 8 ps at the slow corner
Nmp2 out mid vdd vdd pmos_lvt l=40n nfin=7 ; p to n near 4:3 for equal edges

Cw_mid mid vss {0.15f*cap_scale}
.ends phase_buf
