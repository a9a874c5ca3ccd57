.subckt bbpd inp inn clk q vdd vss

* CLOCK
Nnc clkb clk vss vss nmos_lvt l=20n nfin=3 ; tail and four reset gates
Npc clkb clk vdd vdd pmos_lvt l=20n nfin=4

* STRONGARM LATCH
* PMOS input pair, because the buffered phases can both sit near vss at the ring's crossing.
* Outputs are reset low while clk is low, and on rises when inp is above inn.
Nmt tail clkb vdd vdd pmos_lvt l=20n nfin=6
Nmi1 x1 inp tail vdd pmos_lvt l=40n nfin=4 ; 3.5 mV sigma each, 5 mV for the pair
Nmi2 x2 inn tail vdd pmos_lvt l=40n nfin=4
Nml1 op on x1 vdd pmos_lvt l=20n nfin=3
Nml2 on op x2 vdd pmos_lvt l=20n nfin=3
Nmn1 op on vss vss nmos_lvt l=20n nfin=2
Nmn2 on op vss vss nmos_lvt l=20n nfin=2
Nmr1 op clkb vss vss nmos_lvt l=20n nfin=1
Nmr2 on clkb vss vss nmos_lvt l=20n nfin=1
Nmr3 x1 clkb vss vss nmos_lvt l=20n nfin=1
Nmr4 x2 clkb vss vss nmos_lvt l=20n nfin=1

* ISOLATION
* Inverters keep the state-dependent input capacitance of the SR latch off op and on,
* which would otherwise show as several mV of hysteresis.
Nni1 sn on vss vss nmos_rvt l=20n nfin=1
Npi1 sn on vdd vdd pmos_rvt l=20n nfin=1
Nni2 rn op vss vss nmos_rvt l=20n nfin=1
Npi2 rn op vdd vdd pmos_rvt l=20n nfin=1

* SR LATCH
Nna1 qi sn na vss nmos_rvt l=20n nfin=2
Nna2 na qb vss vss nmos_rvt l=20n nfin=2
Npa1 qi sn vdd vdd pmos_rvt l=20n nfin=1
Npa2 qi qb vdd vdd pmos_rvt l=20n nfin=1
Nnb1 qb rn nb vss nmos_rvt l=20n nfin=2
Nnb2 nb qi vss vss nmos_rvt l=20n nfin=2
Npb1 qb rn vdd vdd pmos_rvt l=20n nfin=1
Npb2 qb qi vdd vdd pmos_rvt l=20n nfin=1

* OUTPUT BUFFER
* qd loads qb as qo loads qi.
Nno1 qo qi vss vss nmos_rvt l=20n nfin=1
Npo1 qo qi vdd vdd pmos_rvt l=20n nfin=1
Nno2 q qo vss vss nmos_rvt l=20n nfin=2
Npo2 q qo vdd vdd pmos_rvt l=20n nfin=2
Nnd1 qd qb vss vss nmos_rvt l=20n nfin=1
Npd1 qd qb vdd vdd pmos_rvt l=20n nfin=1

* WIRE LOADS
Cw_clkb clkb vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_x1 x1 vss {0.15f*cap_scale}
Cw_x2 x2 vss {0.15f*cap_scale}
Cw_op op vss {0.15f*cap_scale}
Cw_on on vss {0.15f*cap_scale}
Cw_sn sn vss {0.15f*cap_scale}
Cw_rn rn vss {0.15f*cap_scale}
Cw_qi qi vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
Cw_na na vss {0.15f*cap_scale}
Cw_nb nb vss {0.15f*cap_scale}
Cw_qo qo vss {0.15f*cap_scale}
Cw_qd qd vss {0.15f*cap_scale}
.ends bbpd

* DETECTOR INPUT DUMMY
* The real input's source and drain sit near vss between strobes and near vdd while the strobe
* is high, half of each reference period, so the device is split between the two states.
.subckt bbpd_input in vdd vss
Nlo vss in vss vdd pmos_lvt l=40n nfin=2 ; Nmi1 with tail and x1 at vss, strobe low
Nhi vdd in vdd vdd pmos_lvt l=40n nfin=2 ; Nmi1 with tail and x1 at vdd, strobe high
.ends bbpd_input
