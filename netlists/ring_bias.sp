.subckt ring_bias vdd vss vring

* REFERENCE
* The loop holds I*R1 at the threshold step between rvt and slvt, so the ring current
* follows 1/R and not the device corner. The weak-inversion part of that step grows with
* temperature, about +9 % in current from -40 to 125 C, which offsets the slowing of the
* current-starved ring. The 15:16 width ratio trims that slope.
* The loop carries about 160 uA a branch so that the mirror copies its noise onto the header
* at 300:256 rather than 37.5:1. Every loop device is 32 times its trimmed size and R1 a 32nd,
* which keeps each current density, the threshold step and its slope as they were.
Nmp1 pb pb vdd vdd pmos_lvt l=40n nfin=256 ; 300:256 mirror to the header
Nmp2 nq pb vdd vdd pmos_lvt l=40n nfin=256 ; matches Nmp1
Nmn1 nq nq vss vss nmos_rvt l=20n nfin=512 ; same density as the trimmed loop
Nmn2 pb nq rs vss nmos_slvt l=20n nfin=480 ; 15:16 against Nmn1 trims the drift
R1 rs vss {819*res_scale}

* START-UP
* A weak pull-up against an slvt pull-down keeps su low down to nq = 0.24 V (fast, hot),
* so the kick device stays off in operation and only acts while the loop carries no current.
* Csu lifts su with the supply ramp and keeps it high for a few ns after nq rises, so the
* kick carries pb about 10 mV below its final level. The loop then settles from below, where
* Nmp1 is strong, instead of climbing from a few uA into the 60 pF of Cpb.
Nsup su nq vdd vdd pmos_rvt l=200n nfin=1 ; weak pull-up
Nsun su nq vss vss nmos_slvt l=20n nfin=4 ; holds su low in operation
Nsus pb su vss vss nmos_rvt l=40n nfin=96 ; slews Cpb within about 10 ns
Csu su vdd {300f*cap_scale}

* HEADER
* 300:256 mirror, about 0.19 mA into the ring, which settles near 0.43 V
Nmh vring pb vdd vdd pmos_lvt l=40n nfin=300

* FILTERS
* Cpb holds the header's gate to vdd and puts the pole of the loop's noise on the header near
* 7 MHz, inside the injection bandwidth. Its size is a pre-layout value. The ring's own
* capacitance does most of the decoupling, so Cdec is kept small for a fast vring.
Cpb pb vdd {60p*cap_scale}
Cdec vring vss {0.2p*cap_scale}

* WIRES
Cwpb pb vss {0.15f*cap_scale}
Cwnq nq vss {0.15f*cap_scale}
Cwrs rs vss {0.15f*cap_scale}
Cwsu su vss {0.15f*cap_scale}
.ends
