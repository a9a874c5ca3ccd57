* RING
* Injection off and the codes from the deck's sources.
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 vdd band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd 0 ring_osc

* LOADED BUFFERS
* Each buffer carries a detector input, a prescaler clock input and the output gate's input, as in
* the core. Cg is the gate's phase input at tt, from the path bench.
Xbuf0 ph0 ph5 bph0 vdd 0 phase_buf
Ndp0 vdd bph0 vdd vdd pmos_rvt l=20n nfin=4
Ndn0 0 bph0 0 0 nmos_rvt l=20n nfin=3
Ndd0 0 bph0 0 0 nmos_lvt l=40n nfin=2
Cg0 bph0 0 {0.86f*cap_scale}
Cw0 bph0 0 {0.15f*cap_scale}
Xbuf1 ph1 ph6 bph1 vdd 0 phase_buf
Ndp1 vdd bph1 vdd vdd pmos_rvt l=20n nfin=4
Ndn1 0 bph1 0 0 nmos_rvt l=20n nfin=3
Ndd1 0 bph1 0 0 nmos_lvt l=40n nfin=2
Cg1 bph1 0 {0.86f*cap_scale}
Cw1 bph1 0 {0.15f*cap_scale}
Xbuf2 ph2 ph7 bph2 vdd 0 phase_buf
Ndp2 vdd bph2 vdd vdd pmos_rvt l=20n nfin=4
Ndn2 0 bph2 0 0 nmos_rvt l=20n nfin=3
Ndd2 0 bph2 0 0 nmos_lvt l=40n nfin=2
Cg2 bph2 0 {0.86f*cap_scale}
Cw2 bph2 0 {0.15f*cap_scale}
Xbuf3 ph3 ph8 bph3 vdd 0 phase_buf
Ndp3 vdd bph3 vdd vdd pmos_rvt l=20n nfin=4
Ndn3 0 bph3 0 0 nmos_rvt l=20n nfin=3
Ndd3 0 bph3 0 0 nmos_lvt l=40n nfin=2
Cg3 bph3 0 {0.86f*cap_scale}
Cw3 bph3 0 {0.15f*cap_scale}
Xbuf4 ph4 ph9 bph4 vdd 0 phase_buf
Ndp4 vdd bph4 vdd vdd pmos_rvt l=20n nfin=4
Ndn4 0 bph4 0 0 nmos_rvt l=20n nfin=3
Ndd4 0 bph4 0 0 nmos_lvt l=40n nfin=2
Cg4 bph4 0 {0.86f*cap_scale}
Cw4 bph4 0 {0.15f*cap_scale}
Xbuf5 ph5 ph0 bph5 vdd 0 phase_buf
Ndp5 vdd bph5 vdd vdd pmos_rvt l=20n nfin=4
Ndn5 0 bph5 0 0 nmos_rvt l=20n nfin=3
Ndd5 0 bph5 0 0 nmos_lvt l=40n nfin=2
Cg5 bph5 0 {0.86f*cap_scale}
Cw5 bph5 0 {0.15f*cap_scale}
Xbuf6 ph6 ph1 bph6 vdd 0 phase_buf
Ndp6 vdd bph6 vdd vdd pmos_rvt l=20n nfin=4
Ndn6 0 bph6 0 0 nmos_rvt l=20n nfin=3
Ndd6 0 bph6 0 0 nmos_lvt l=40n nfin=2
Cg6 bph6 0 {0.86f*cap_scale}
Cw6 bph6 0 {0.15f*cap_scale}
Xbuf7 ph7 ph2 bph7 vdd 0 phase_buf
Ndp7 vdd bph7 vdd vdd pmos_rvt l=20n nfin=4
Ndn7 0 bph7 0 0 nmos_rvt l=20n nfin=3
Ndd7 0 bph7 0 0 nmos_lvt l=40n nfin=2
Cg7 bph7 0 {0.86f*cap_scale}
Cw7 bph7 0 {0.15f*cap_scale}
Xbuf8 ph8 ph3 bph8 vdd 0 phase_buf
Ndp8 vdd bph8 vdd vdd pmos_rvt l=20n nfin=4
Ndn8 0 bph8 0 0 nmos_rvt l=20n nfin=3
Ndd8 0 bph8 0 0 nmos_lvt l=40n nfin=2
Cg8 bph8 0 {0.86f*cap_scale}
Cw8 bph8 0 {0.15f*cap_scale}
Xbuf9 ph9 ph4 bph9 vdd 0 phase_buf
Ndp9 vdd bph9 vdd vdd pmos_rvt l=20n nfin=4
Ndn9 0 bph9 0 0 nmos_rvt l=20n nfin=3
Ndd9 0 bph9 0 0 nmos_lvt l=40n nfin=2
Cg9 bph9 0 {0.86f*cap_scale}
Cw9 bph9 0 {0.15f*cap_scale}
