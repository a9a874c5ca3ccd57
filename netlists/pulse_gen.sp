.subckt pulse_gen ref inj injb strobe en pw0 pw1 trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss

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
* Two starved stages on vbn track the width line, then three buffer stages. The trim bank on sb
* places the detector's sampling instant. The second starved stage runs at twice the width
* line's current, which makes room for the bank's own load.
Nnst1 st1 refp sst1 vss nmos_rvt l=20n nfin=2
Npst1 st1 refp vdd vdd pmos_rvt l=20n nfin=2
Nsst1 sst1 vbn vss vss nmos_lvt l=40n nfin=28 ; fourteen times the bias diode, about 140 uA, which takes about 1 ps out of the strobe at tt
Nnsa sa st1 vss vss nmos_rvt l=20n nfin=1
Npsa sa st1 vdd vdd pmos_rvt l=20n nfin=1
Nnsb sb sa ssb vss nmos_rvt l=20n nfin=4 ; keeps the starved device in saturation at 60 uA
Npsb sb sa vdd vdd pmos_rvt l=20n nfin=2
Nssb ssb vbn vss vss nmos_lvt l=40n nfin=12 ; six times the bias diode, about 11 ps/fF on sb at tt

* STROBE TRIM
* Binary capacitors from sb to a bottom plate that a PMOS switch ties to vdd, driven by the
* inverted trim bit, so that a set bit adds delay. An off bottom plate floats, and sb's fall
* pushes it down, which no off PMOS can clamp. An NMOS switch to vss turned on there and held
* most of the capacitance of an off bit. Each capacitor is sized so that its step C*C/(C + Cp) is
* binary, where Cp is the bottom-plate wire (0.15 fF) and the drain overlap of the off switch
* (11.3 aF a fin). The step is 33 aF, about 0.21 to 0.29 ps of strobe and 0.7 to 1.0 ps of
* detector balance at tt from 125 to -40 C, since the ring's crossing under injection moves much
* less than the free-running one. Switch widths keep every time constant under 2 ps.
Nitr0 trb0 trim0 vss vss nmos_rvt l=20n nfin=1 ; static, minimum
Nipr0 trb0 trim0 vdd vdd pmos_rvt l=20n nfin=1
Ctr0 sb xtr0 {91.3a*cap_scale} ; 33 aF step
Nstr0 xtr0 trb0 vdd vdd pmos_lvt l=20n nfin=1 ; time constant under 2 ps
Rktr0 xtr0 vdd {100meg*res_scale} ; sets an off plate's level, 30 ns against the 4 ns period
Cwtr0 xtr0 vss {0.15f*cap_scale}
Cwtrb0 trb0 vss {0.15f*cap_scale}
Nitr1 trb1 trim1 vss vss nmos_rvt l=20n nfin=1 ; static, minimum
Nipr1 trb1 trim1 vdd vdd pmos_rvt l=20n nfin=1
Ctr1 sb xtr1 {141.3a*cap_scale} ; 66 aF step
Nstr1 xtr1 trb1 vdd vdd pmos_lvt l=20n nfin=1 ; time constant under 2 ps
Rktr1 xtr1 vdd {100meg*res_scale}
Cwtr1 xtr1 vss {0.15f*cap_scale}
Cwtrb1 trb1 vss {0.15f*cap_scale}
Nitr2 trb2 trim2 vss vss nmos_rvt l=20n nfin=1 ; static, minimum
Nipr2 trb2 trim2 vdd vdd pmos_rvt l=20n nfin=1
Ctr2 sb xtr2 {226.1a*cap_scale} ; 132 aF step
Nstr2 xtr2 trb2 vdd vdd pmos_lvt l=20n nfin=1 ; time constant under 2 ps
Rktr2 xtr2 vdd {100meg*res_scale}
Cwtr2 xtr2 vss {0.15f*cap_scale}
Cwtrb2 trb2 vss {0.15f*cap_scale}
Nitr3 trb3 trim3 vss vss nmos_rvt l=20n nfin=1 ; static, minimum
Nipr3 trb3 trim3 vdd vdd pmos_rvt l=20n nfin=1
Ctr3 sb xtr3 {383.0a*cap_scale} ; 264 aF step
Nstr3 xtr3 trb3 vdd vdd pmos_lvt l=20n nfin=2 ; time constant under 2 ps
Rktr3 xtr3 vdd {100meg*res_scale}
Cwtr3 xtr3 vss {0.15f*cap_scale}
Cwtrb3 trb3 vss {0.15f*cap_scale}
Nitr4 trb4 trim4 vss vss nmos_rvt l=20n nfin=1 ; static, minimum
Nipr4 trb4 trim4 vdd vdd pmos_rvt l=20n nfin=1
Ctr4 sb xtr4 {672.4a*cap_scale} ; 528 aF step
Nstr4 xtr4 trb4 vdd vdd pmos_lvt l=20n nfin=3 ; time constant under 2 ps
Rktr4 xtr4 vdd {100meg*res_scale}
Cwtr4 xtr4 vss {0.15f*cap_scale}
Cwtrb4 trb4 vss {0.15f*cap_scale}
Nitr5 trb5 trim5 vss vss nmos_rvt l=20n nfin=1 ; static, minimum
Nipr5 trb5 trim5 vdd vdd pmos_rvt l=20n nfin=1
Ctr5 sb xtr5 {1232.9a*cap_scale} ; 1056 aF step
Nstr5 xtr5 trb5 vdd vdd pmos_lvt l=20n nfin=5 ; time constant under 2 ps
Rktr5 xtr5 vdd {100meg*res_scale}
Cwtr5 xtr5 vss {0.15f*cap_scale}
Cwtrb5 trb5 vss {0.15f*cap_scale}

* STROBE BUFFER
* The first stage's PMOS starts the strobe. At l = 40n it adds 1.7 to 4.4 ps at code 32, which
* varies less over the corners than the trim step, so it moves the nulling code 16 codes down at ff,
* 125 C, where the step is smallest, and 7 at ss, -40 C. The top of the range keeps the larger spare,
* because the falling temperature ramps at ff move the trim about 20 codes up from its hot null.
Nnst2 st2 sb vss vss nmos_lvt l=20n nfin=1 ; ends the strobe only, so minimum, to keep sb light
Npst2 st2 sb vdd vdd pmos_lvt l=40n nfin=2 ; two fins set the delay above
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
