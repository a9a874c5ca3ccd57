.subckt phase_buf in inb out vdd vss

* INPUT PAIR
* A PMOS pair, because the ring's crossing sits near 0.21 V. The stage compares in with inb,
* so it switches at the ring's own crossing whatever the ring's swing and the corner.
Nmt tail vss vdd vdd pmos_lvt l=40n nfin=4 ; always on, wide enough that the pair sets the current
Nm1 dn in tail vdd pmos_slvt l=100n nfin=2 ; 3.2 mV sigma a device, the most gate a ring node takes at ss, 125 C
Nm2 a inb tail vdd pmos_slvt l=100n nfin=2 ; matches Nm1, so each ring node carries one of each

* MIRROR
Nd dn dn vss vss nmos_lvt l=40n nfin=2 ; short, so the mirror pole stays well below the edge time
Nm a dn vss vss nmos_lvt l=40n nfin=2 ; 1:1, a ratio moves the switching point off the crossing

* OUTPUT STAGES
* The mirror makes the falling edge slower than the rising one, by more at ss and cold. The
* first inverter's raised threshold and the last stage's ratio centre that spread on zero.
Nn1 b a vss vss nmos_lvt l=40n nfin=2 ; light load on a
Np1 b a vdd vdd pmos_lvt l=40n nfin=3 ; raises the threshold, which speeds the falling edge
Nn2 out b vss vss nmos_lvt l=40n nfin=6 ; detector or prescaler input, gate input and wire, 1.3 fF
Np2 out b vdd vdd pmos_lvt l=40n nfin=8 ; 3:4, leaves 2.0 ps of skew at ss, -40 C and 1.7 ps at ff, 125 C

* WIRE LOADS
Cw_tail tail vss {0.15f*cap_scale}
Cw_dn dn vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
.ends phase_buf
