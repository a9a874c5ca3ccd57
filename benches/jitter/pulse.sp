* pulse generator edge, ${title}
.include "${header}"
.include "${netlist}"
* KLU breaks .noise, so the deck keeps the default sparse solver.
.option sparse

Vdd vdd 0 {vdd} ac 1
${codes}

* REFERENCE
* CMOS edges through the source impedance of the reference buffer
Vref ref_source 0 pulse(0 {vdd} ${t_ref} 25p 25p 1.975n 4n)
Rref ref_source ref {100*res_scale}
Cwref ref 0 {0.15f*cap_scale}

* CONTROLS
Ven en 0 {vdd}
Vpw0 pw0 0 0
Vpw1 pw1 0 0
* strobe trim at its mid code
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}

* BIAS
Xbias vbn vdd 0 pg_bias
* A small current into vbn moves it by a few mV, which gives the delay's sensitivity to the bias.
Ivbn 0 vbn ${vbn_current}

* PULSE GENERATOR
${pulse}

* INJECTED STAGE
* The pulse drives the live injection pair of a ring stage held at its logic levels, with the
* stage's own banks and header.
Xload_bias vdd 0 vring ring_bias
Xload 0 vring outp outn inj injb vring 0 ring_stage
Xbank_p outp band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 0 cap_bank
Xbank_n outn band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 0 cap_bank
Cwoutp outp 0 {0.15f*cap_scale}
Cwoutn outn 0 {0.15f*cap_scale}
Cwvring vring 0 {0.15f*cap_scale}

* STROBE LAUNCH
* The strobe generator's first inverters load inj and injb, here as gate loads on the stage's supply.
Ndl_n 0 inj 0 0 nmos_lvt l=40n nfin=4
Ndl_p vring inj vring vring pmos_lvt l=40n nfin=4
Ndlb_n 0 injb 0 0 nmos_lvt l=40n nfin=4
Ndlb_p vring injb vring vring pmos_lvt l=40n nfin=4

.nodeset v(vring)=0.43
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vbn) vdd ${sweep}
setplot noise1
wrdata vbn_noise.txt onoise_spectrum
destroy all
tran 1p ${stop}
rusage all
write ${name}.raw ${saves}
quit
.endc
.end
