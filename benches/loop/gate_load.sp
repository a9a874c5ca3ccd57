* closed output gate load
.include "${header}"
.include "${cells}"
Vdd vdd 0 {vdd}

* PHASE DRIVES
* Each meter reads the charge that one phase input draws.
${drives}

* GATE
Xgate bph0 bph1 bph2 bph3 bph4 bph5 bph6 bph7 bph8 bph9 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 out_gate
Cq0 q0 0 {20f*cap_scale}
Cq1 q1 0 {20f*cap_scale}
Cq2 q2 0 {20f*cap_scale}
Cq3 q3 0 {20f*cap_scale}
Cq4 q4 0 {20f*cap_scale}
Cq5 q5 0 {20f*cap_scale}
Cq6 q6 0 {20f*cap_scale}
Cq7 q7 0 {20f*cap_scale}
Cq8 q8 0 {20f*cap_scale}
Cq9 q9 0 {20f*cap_scale}

* The TSPC nodes have no DC solution with the clocks held, so the run starts with uic and only
* its last periods are read.
.tran 0.5p ${stop} uic
.control
set num_threads=1
run
rusage all
write gate.raw i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7) i(vmeter8) i(vmeter9)
quit
.endc
.end
