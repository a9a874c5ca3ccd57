.subckt pulse_gen ref inj injb strobe en pw0 pw1 vbn vdd vss

* INPUT BUFFER
Nni1 refb ref vss vss nmos_rvt l=20n nfin=2 ; light load on the reference pin
Npi1 refb ref vdd vdd pmos_rvt l=20n nfin=2
Nni2 refp refb vss vss nmos_rvt l=20n nfin=3 ; drives the line, the pulse gate and the strobe path
Npi2 refp refb vdd vdd pmos_rvt l=20n nfin=3

* WIDTH DELAY LINE
* Three stages from refp. Only the falling outputs d1 and d3 are starved, so the width is
* set by vbn and the node capacitance, and d2 only adds one short inverter delay.
Nnd1 d1 refp s1 vss nmos_rvt l=20n nfin=2
Npd1 d1 refp vdd vdd pmos_rvt l=20n nfin=2
Nsd1 s1 vbn vss vss nmos_lvt l=40n nfin=6 ; three times the bias diode, about 30 uA
Nnd2 d2 d1 vss vss nmos_rvt l=20n nfin=1
Npd2 d2 d1 vdd vdd pmos_rvt l=20n nfin=1
Nnd3 d3 d2 s3 vss nmos_rvt l=20n nfin=2
Npd3 d3 d2 vdd vdd pmos_rvt l=20n nfin=2
Nsd3 s3 vbn vss vss nmos_lvt l=40n nfin=6
Cd1 d1 vss {0.1f*cap_scale} ; sets the width at code 0 (about 23 ps typical)
Cd3 d3 vss {0.1f*cap_scale}

* WIDTH TRIM
* pw0 switches one capacitor onto d1, pw1 one onto each of d1 and d3, so one code step adds
* about 2.8 ps (0.2 fF with the wire of the switched node). A switched-off capacitor is held
* at vss by its reset device, so no node is left floating in the operating point.
Nnt0 pw0b pw0 vss vss nmos_rvt l=20n nfin=1
Npt0 pw0b pw0 vdd vdd pmos_rvt l=20n nfin=1
Nnt1 pw1b pw1 vss vss nmos_rvt l=20n nfin=1
Npt1 pw1b pw1 vdd vdd pmos_rvt l=20n nfin=1
Nta1 d1 pw0 ta1 vss nmos_rvt l=20n nfin=1 ; switch time constant under 1 ps
Nra1 ta1 pw0b vss vss nmos_rvt l=20n nfin=1
Cta1 ta1 vss {0.05f*cap_scale}
Ntb1 d1 pw1 tb1 vss nmos_rvt l=20n nfin=1
Nrb1 tb1 pw1b vss vss nmos_rvt l=20n nfin=1
Ctb1 tb1 vss {0.05f*cap_scale}
Ntb3 d3 pw1 tb3 vss nmos_rvt l=20n nfin=1
Nrb3 tb3 pw1b vss vss nmos_rvt l=20n nfin=1
Ctb3 tb3 vss {0.05f*cap_scale}

* PULSE GATE
* pb is low while refp is high and d3 has not yet fallen. en sits at the bottom of the stack,
* and once d3 has fallen a change of en can no longer start a pulse.
Npg1 pb refp vdd vdd pmos_rvt l=20n nfin=2
Npg2 pb d3 vdd vdd pmos_rvt l=20n nfin=2 ; ends the pulse
Npg3 pb en vdd vdd pmos_rvt l=20n nfin=1 ; static
Nng1 pb refp g1 vss nmos_rvt l=20n nfin=3 ; latest input next to the output
Nng2 g1 d3 g2 vss nmos_rvt l=20n nfin=3
Nng3 g2 en vss vss nmos_rvt l=20n nfin=3

* DRIVERS
* injb through two inverters, inj through an always-on pass gate and one inverter, so both
* edges of the pair arrive within about 4 ps.
Nnx1 x1 pb vss vss nmos_rvt l=20n nfin=2
Npx1 x1 pb vdd vdd pmos_rvt l=20n nfin=2
Nnx2 injb x1 vss vss nmos_rvt l=20n nfin=4 ; eight-fin pass gate of the ring, 10 ps edges typical
Npx2 injb x1 vdd vdd pmos_rvt l=20n nfin=4
Nny1 y1 vdd pb vss nmos_rvt l=20n nfin=2
Npy1 y1 vss pb vdd pmos_rvt l=20n nfin=2
Nny2 inj y1 vss vss nmos_rvt l=20n nfin=4
Npy2 inj y1 vdd vdd pmos_rvt l=20n nfin=4

* STROBE
* Two starved stages on vbn track the width line, then a copy of the phase buffer stages.
* Csb places the detector's sampling instant, and is the value to retune when the ring
* swing or the phase buffer threshold changes.
Nnst1 st1 refp sst1 vss nmos_rvt l=20n nfin=2
Npst1 st1 refp vdd vdd pmos_rvt l=20n nfin=2
Nsst1 sst1 vbn vss vss nmos_lvt l=40n nfin=6
Cst1 st1 vss {0.3f*cap_scale}
Nnsa sa st1 vss vss nmos_rvt l=20n nfin=1
Npsa sa st1 vdd vdd pmos_rvt l=20n nfin=1
Nnsb sb sa ssb vss nmos_rvt l=20n nfin=2
Npsb sb sa vdd vdd pmos_rvt l=20n nfin=2
Nssb ssb vbn vss vss nmos_lvt l=40n nfin=6
Csb sb vss {0.45f*cap_scale}
Nnst2 st2 sb vss vss nmos_lvt l=40n nfin=2 ; phase buffer input stage at l = 40n
Npst2 st2 sb vdd vdd pmos_lvt l=40n nfin=2
Nnst3 st3 st2 vss vss nmos_lvt l=40n nfin=2
Npst3 st3 st2 vdd vdd pmos_lvt l=40n nfin=2
Nnst4 strobe st3 vss vss nmos_lvt l=40n nfin=5 ; clocks of two detectors and wire, 10 ps edges typical
Npst4 strobe st3 vdd vdd pmos_lvt l=40n nfin=5

* WIRE LOADS
Cw_refb refb vss {0.15f*cap_scale}
Cw_refp refp vss {0.15f*cap_scale}
Cw_d1 d1 vss {0.15f*cap_scale}
Cw_d2 d2 vss {0.15f*cap_scale}
Cw_d3 d3 vss {0.15f*cap_scale}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}
Cw_pw0b pw0b vss {0.15f*cap_scale}
Cw_pw1b pw1b vss {0.15f*cap_scale}
Cw_ta1 ta1 vss {0.15f*cap_scale}
Cw_tb1 tb1 vss {0.15f*cap_scale}
Cw_tb3 tb3 vss {0.15f*cap_scale}
Cw_pb pb vss {0.15f*cap_scale}
Cw_g1 g1 vss {0.15f*cap_scale}
Cw_g2 g2 vss {0.15f*cap_scale}
Cw_x1 x1 vss {0.15f*cap_scale}
Cw_y1 y1 vss {0.15f*cap_scale}
Cw_st1 st1 vss {0.15f*cap_scale}
Cw_sst1 sst1 vss {0.15f*cap_scale}
Cw_sa sa vss {0.15f*cap_scale}
Cw_sb sb vss {0.15f*cap_scale}
Cw_ssb ssb vss {0.15f*cap_scale}
Cw_st2 st2 vss {0.15f*cap_scale}
Cw_st3 st3 vss {0.15f*cap_scale}
.ends pulse_gen
