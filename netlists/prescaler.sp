* TSPC STAGE
* Divides by two with the inverted output fed back. Every device is rvt, because the dynamic nodes
* of the last stage hold for two input periods, and the speed is ample.
.subckt prescaler_stage clk out vdd vss params: nfd=1 nfc=1
* P STAGE
Nmp1 s1 qb vdd vdd pmos_rvt l=20n nfin={nfd} ; minimum, the data path is not critical
Nmp2 x clk s1 vdd pmos_rvt l=20n nfin={nfc} ; clock device, wider in the first stage
Nmn3 x qb vss vss nmos_rvt l=20n nfin={nfd} ; minimum

* N PRECHARGE STAGE
Nmp4 y clk vdd vdd pmos_rvt l=20n nfin={nfc} ; precharge within half an input period
Nmn5 y x s2 vss nmos_rvt l=20n nfin={nfd} ; minimum
Nmn6 s2 clk vss vss nmos_rvt l=20n nfin={nfc} ; clock foot of the evaluating stack

* OUTPUT STAGE
Nmp7 qb y vdd vdd pmos_rvt l=20n nfin={nfd} ; minimum
Nmn8 qb clk s3 vss nmos_rvt l=20n nfin={nfc} ; clock device of the output stack
Nmn9 s3 y vss vss nmos_rvt l=20n nfin={nfd} ; minimum

* BUFFER
* qb floats while clk is low, so the next stage is clocked from a static copy.
Nmn10 out qb vss vss nmos_rvt l=20n nfin=1 ; drives one stage's four clock fins
Nmp10 out qb vdd vdd pmos_rvt l=20n nfin=1 ; same

Cw_s1 s1 vss {0.15f*cap_scale}
Cw_x x vss {0.15f*cap_scale}
Cw_s2 s2 vss {0.15f*cap_scale}
Cw_y y vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
.ends prescaler_stage

.subckt prescaler clk div mod vdd vss

* DIVIDER
* Two-fin clock devices in the first stage keep it dividing past 12 GHz at the slow corner. The later
* stages run at half and a quarter of that rate on minimum devices, which keeps the clock input near 0.3 fF.
Xs1 clk c2 vdd vss prescaler_stage nfc=2
Xs2 c2 c4 vdd vss prescaler_stage
Xs3 c4 c8 vdd vss prescaler_stage

* OUTPUTS
* The ring/4 stage clocks the logic's modulator and watchdog. It is taken from c4 inside the divider,
* so the clock input that the buffered phase sees stays as the tap dummies copy it.
Nmn1 div c8 vss vss nmos_rvt l=20n nfin=2 ; full-swing div into a logic buffer input and its wire
Nmp1 div c8 vdd vdd pmos_rvt l=20n nfin=2 ; same
Nmn2 mod c4 vss vss nmos_rvt l=20n nfin=2 ; full-swing ring/4, the same load as div
Nmp2 mod c4 vdd vdd pmos_rvt l=20n nfin=2 ; same

Cw_c2 c2 vss {0.15f*cap_scale}
Cw_c4 c4 vss {0.15f*cap_scale}
Cw_c8 c8 vss {0.15f*cap_scale}
.ends prescaler

* CLOCK INPUT DUMMY
* The first stage's clock devices. Nmp2 sees its channel at vdd only while qb is low, in alternate
* input periods, so it is split between its two states.
.subckt prescaler_input in vdd vss
Nmp2a vdd in vdd vdd pmos_rvt l=20n nfin=1 ; series clock device into x, s1 at vdd while qb is low
Nmp2b vss in vss vdd pmos_rvt l=20n nfin=1 ; same, s1 and x low while qb is high
Nmp4 vdd in vdd vdd pmos_rvt l=20n nfin=2 ; precharge of y
Nmn6 vss in vss vss nmos_rvt l=20n nfin=2 ; foot of the evaluating stack
Nmn8 vss in vss vss nmos_rvt l=20n nfin=2 ; output stack, whole, since split as Nmp2 it read 4 % light at tt, ss and ff
.ends prescaler_input
