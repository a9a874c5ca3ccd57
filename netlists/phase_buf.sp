.subckt phase_buf in inb out vdd vss

* INPUT PAIR
* A PMOS pair, because the ring's crossing sits near 0.21 V. The stage compares in with inb,
* so it switches at the ring's own crossing whatever the ring's swing and the corner.
Nmt tail vss vdd vdd pmos_lvt l=40n nfin=8 ; always on, wide enough that the pair sets the current
Nm1 dn in tail vdd pmos_slvt l=50n nfin=4 ; gate area of 100n and 2 fins, so 3.2 mV sigma a device, with about twice the current
Nm2 a inb tail vdd pmos_slvt l=50n nfin=4 ; matches Nm1, so each ring node carries one of each

* MIRROR
Nd dn dn vss vss nmos_lvt l=40n nfin=4 ; scaled with the pair, so the mirror pole stays well below the edge time
Nm a dn vss vss nmos_lvt l=40n nfin=4 ; 1:1, a ratio moves the switching point off the crossing

* OUTPUT STAGES
* The mirror makes the falling edge of a slower than its rising edge, by about 1 ps after the
* pair's current was doubled. The first inverter's raised threshold and the last stage's
* ratio centre what is left over the corners and both temperature ends.
Nn1 b a vss vss nmos_lvt l=40n nfin=2 ; light load on a
Np1 b a vdd vdd pmos_lvt l=40n nfin=3 ; raises the threshold, which speeds the falling edge
Nn2 out b vss vss nmos_lvt l=40n nfin=6 ; detector, prescaler and closed gate inputs and wire, about 1.23 fF at tt
Np2 out b vdd vdd pmos_lvt l=40n nfin=9 ; 2:3 centres the skew between ff, 125 C and ss, 125 C

* WIRE LOADS
Cw_tail tail vss {0.15f*cap_scale}
Cw_dn dn vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
.ends phase_buf
