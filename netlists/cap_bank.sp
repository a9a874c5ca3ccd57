.subckt cap_bank node band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss

* FINE
* Each capacitor is sized so that its step C*C/(C + Cp) is binary, where Cp is the
* bottom-plate wire (0.15 fF) and the drain overlap of the off switch (11.3 aF a fin).
* One fin, two for fine6, keeps every fine time constant under 3 ps. An off switch leaves
* its bottom plate to settle by leakage, which moves the frequency by less than 0.01 %.
Cf0 node xf0 {51.8a*cap_scale}
Nsf0 xf0 fine0 vss vss nmos_lvt l=20n nfin=1
Cwf0 xf0 vss {0.15f*cap_scale}
Cf1 node xf1 {77.6a*cap_scale}
Nsf1 xf1 fine1 vss vss nmos_lvt l=20n nfin=1
Cwf1 xf1 vss {0.15f*cap_scale}
Cf2 node xf2 {118.8a*cap_scale}
Nsf2 xf2 fine2 vss vss nmos_lvt l=20n nfin=1
Cwf2 xf2 vss {0.15f*cap_scale}
Cf3 node xf3 {187.5a*cap_scale}
Nsf3 xf3 fine3 vss vss nmos_lvt l=20n nfin=1
Cwf3 xf3 vss {0.15f*cap_scale}
Cf4 node xf4 {307.4a*cap_scale}
Nsf4 xf4 fine4 vss vss nmos_lvt l=20n nfin=1
Cwf4 xf4 vss {0.15f*cap_scale}
Cf5 node xf5 {526.7a*cap_scale}
Nsf5 xf5 fine5 vss vss nmos_lvt l=20n nfin=1
Cwf5 xf5 vss {0.15f*cap_scale}
Cf6 node xf6 {952.5a*cap_scale}
Nsf6 xf6 fine6 vss vss nmos_lvt l=20n nfin=2
Cwf6 xf6 vss {0.15f*cap_scale}

* COARSE
* binary switch widths keep every time constant near 1.5 ps
Cc0 node xc0 {328.1a*cap_scale}
Nsc0 xc0 band0 vss vss nmos_lvt l=20n nfin=1
Cwc0 xc0 vss {0.15f*cap_scale}
Cc1 node xc1 {572.6a*cap_scale}
Nsc1 xc1 band1 vss vss nmos_lvt l=20n nfin=2
Cwc1 xc1 vss {0.15f*cap_scale}
Cc2 node xc2 {1044.5a*cap_scale}
Nsc2 xc2 band2 vss vss nmos_lvt l=20n nfin=4
Cwc2 xc2 vss {0.15f*cap_scale}
Cc3 node xc3 {1974.3a*cap_scale}
Nsc3 xc3 band3 vss vss nmos_lvt l=20n nfin=8
Cwc3 xc3 vss {0.15f*cap_scale}
Cc4 node xc4 {3824.5a*cap_scale}
Nsc4 xc4 band4 vss vss nmos_lvt l=20n nfin=16
Cwc4 xc4 vss {0.15f*cap_scale}
.ends
