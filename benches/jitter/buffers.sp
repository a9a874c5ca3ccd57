* phase buffer and output gate edge, ${title}
.include "${header}"
.include "${netlist}"

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* RING PHASES
* ph0 and ph5 replay the ring's own waveforms from the reference kick run through 1 kohm.
Vph0 src0 0 pwl(${wave0})
Rph0 src0 ph0 {1k*res_scale}
Vph5 src5 0 pwl(${wave5})
Rph5 src5 ph5 {1k*res_scale}

* PATH
${path}

* LOADS
* Each buffered phase carries a prescaler clock input, a detector input and the complementary
* gate's clock input, and the gate output drives 20 fF of distribution.
Ndp0 vdd bph0 vdd vdd pmos_rvt l=20n nfin=4
Ndn0 0 bph0 0 0 nmos_rvt l=20n nfin=3
Ndd0 0 bph0 0 0 nmos_lvt l=40n nfin=2
Ndp5 vdd bph5 vdd vdd pmos_rvt l=20n nfin=4
Ndn5 0 bph5 0 0 nmos_rvt l=20n nfin=3
Ndd5 0 bph5 0 0 nmos_lvt l=40n nfin=2
Xgate5 bph5 bph0 vdd e5 q5 vdd 0 out_gate_cell
Cwbph0 bph0 0 {0.15f*cap_scale}
Cwbph5 bph5 0 {0.15f*cap_scale}
Cwe0 e0 0 {0.15f*cap_scale}
Cwe5 e5 0 {0.15f*cap_scale}
Cq0 q0 0 {20f*cap_scale}
Cq5 q5 0 {20f*cap_scale}

.control
set num_threads=1
tran 1p ${stop}
rusage all
write ${name}.raw ${saves}
quit
.endc
.end
