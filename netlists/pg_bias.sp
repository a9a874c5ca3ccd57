.subckt pg_bias vbn vdd vss

* CORE
* Self-biased loop with an 8:1 NMOS pair. I*R1 equals the gate-source difference of the pair,
* about 100 mV, so the loop carries about 10 uA at every corner. All devices at l = 40n for
* output resistance and matching with the starved devices of the pulse generator.
Nmp1 vbn vpg vdd vdd pmos_lvt l=40n nfin=2
Nmn1 vbn vbn vss vss nmos_lvt l=40n nfin=2 ; diode that the starved devices mirror
Nmp2 vpg vpg vdd vdd pmos_lvt l=40n nfin=2
Nmn2 vpg vbn vdeg vss nmos_lvt l=40n nfin=16 ; eight times Nmn1
R1 vdeg vss {10k*res_scale}

* START-UP
* kick is pulled up by two long series devices while vbn is low, and then opens Nms3 to draw
* current out of vpg. Once vbn is up, Nms2 holds kick below 35 mV and Nms3 is off.
Nms0 mid vss vdd vdd pmos_lvt l=200n nfin=1 ; two long devices in series for a weak pull-up
Nms1 kick vss mid vdd pmos_lvt l=200n nfin=1
Nms2 kick vbn vss vss nmos_lvt l=40n nfin=4 ; overpowers the pull-up at ff, -40 C
Nms3 vpg kick vss vss nmos_lvt l=20n nfin=1

* DECOUPLING
* Holds vbn against the drain kicks of the starved stages.
Cvbn vbn vss {20f*cap_scale}

* WIRE LOADS
Cw_vpg vpg vss {0.15f*cap_scale}
Cw_vdeg vdeg vss {0.15f*cap_scale}
Cw_kick kick vss {0.15f*cap_scale}
Cw_mid mid vss {0.15f*cap_scale}
.ends pg_bias
