.subckt ring_stage inp inn outp outn inj injb vring vss

* INVERTERS
* l = 40n and 24:20 fins keep the threshold offset near 1.5 mV sigma and the duty cycle
* near 49 %. Their gate load grows at the fast corner (thinner oxide) while the bank
* capacitors shrink there, which takes out part of the corner spread.
Nmpp outp inp vring vring pmos_lvt l=40n nfin=24
Nmnp outp inp vss vss nmos_lvt l=40n nfin=20
Nmpn outn inn vring vring pmos_lvt l=40n nfin=24
Nmnn outn inn vss vss nmos_lvt l=40n nfin=20

* LATCH
* a quarter of the inverter strength holds outn = not outp
Nlpp outp outn vring vring pmos_lvt l=40n nfin=6
Nlnp outp outn vss vss nmos_lvt l=40n nfin=6
Nlpn outn outp vring vring pmos_lvt l=40n nfin=6
Nlnn outn outp vss vss nmos_lvt l=40n nfin=6

* INJECTION PAIR
* Shorts outp to outn while inj is high. Stages 1 to 4 hold it off as a matched load.
Nin outp inj outn vss nmos_lvt l=20n nfin=8
Nip outp injb outn vring pmos_lvt l=20n nfin=8
.ends
