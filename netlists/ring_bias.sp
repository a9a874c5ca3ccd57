.subckt ring_bias vdd vss vring

* REFERENCE
* The loop holds I*R1 at the threshold step between rvt and slvt, so the ring current
* follows 1/R and not the device corner. The weak-inversion part of that step grows with
* temperature, about +9 % in current from -40 to 125 C, which offsets the slowing of the
* current-starved ring. The 15:16 width ratio trims that slope.
Nmp1 pb pb vdd vdd pmos_lvt l=40n nfin=8
Nmp2 nq pb vdd vdd pmos_lvt l=40n nfin=8
Nmn1 nq nq vss vss nmos_rvt l=20n nfin=16
Nmn2 pb nq rs vss nmos_slvt l=20n nfin=15
R1 rs vss {26.2k*res_scale}

* START-UP
* A weak pull-up against an slvt pull-down keeps su low down to nq = 0.24 V (fast, hot),
* so the kick device stays off in operation and only acts while the loop carries no current.
Nsup su nq vdd vdd pmos_rvt l=200n nfin=1
Nsun su nq vss vss nmos_slvt l=20n nfin=4
Nsus pb su vss vss nmos_rvt l=40n nfin=1

* HEADER
* 300:8 mirror, about 0.2 mA into the ring, which settles near 0.43 V
Nmh vring pb vdd vdd pmos_lvt l=40n nfin=300

* FILTERS
* Cpb holds the header's gate to vdd, so a step of vring through the header's drain overlap
* no longer moves the mirror, which would settle slowly through the 8 uA loop. The ring's own
* capacitance does most of the decoupling, so Cdec is kept small for a fast vring.
Cpb pb vdd {0.5p*cap_scale}
Cdec vring vss {0.2p*cap_scale}

* WIRES
Cwpb pb vss {0.15f*cap_scale}
Cwnq nq vss {0.15f*cap_scale}
Cwrs rs vss {0.15f*cap_scale}
Cwsu su vss {0.15f*cap_scale}
.ends
