.subckt ring_osc ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 inj injb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd vss

* BIAS
Xbias vdd vss vring ring_bias

* STAGES
* Stage k drives A_k and B_k. A0 = ph0, B0 = ph5, A1 = ph6, B1 = ph1, A2 = ph2,
* B2 = ph7, A3 = ph8, B3 = ph3, A4 = ph4, B4 = ph9. Stage 0 carries the live injection pair.
Xs0 ph4 ph9 ph0 ph5 inj injb vring vss ring_stage
Xs1 ph0 ph5 ph6 ph1 vss vring vring vss ring_stage
Xs2 ph6 ph1 ph2 ph7 vss vring vring vss ring_stage
Xs3 ph2 ph7 ph8 ph3 vss vring vring vss ring_stage
Xs4 ph8 ph3 ph4 ph9 vss vring vring vss ring_stage

* BANKS
Xc0 ph0 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc1 ph1 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc2 ph2 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc3 ph3 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc4 ph4 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc5 ph5 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc6 ph6 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc7 ph7 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc8 ph8 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank
Xc9 ph9 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vss cap_bank

* WIRES
Cw0 ph0 vss {0.15f*cap_scale}
Cw1 ph1 vss {0.15f*cap_scale}
Cw2 ph2 vss {0.15f*cap_scale}
Cw3 ph3 vss {0.15f*cap_scale}
Cw4 ph4 vss {0.15f*cap_scale}
Cw5 ph5 vss {0.15f*cap_scale}
Cw6 ph6 vss {0.15f*cap_scale}
Cw7 ph7 vss {0.15f*cap_scale}
Cw8 ph8 vss {0.15f*cap_scale}
Cw9 ph9 vss {0.15f*cap_scale}
Cwvr vring vss {0.15f*cap_scale}
.ends
