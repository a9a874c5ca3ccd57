Two-source RC deck for the raw-file reader
* complementary pulses into two 1k / 100f sections (tau = 100 ps)
V1 in1 0 PULSE(0 0.7 0.2n 20p 20p 0.48n 1n) AC 1
V2 in2 0 PULSE(0.7 0 0.2n 20p 20p 0.48n 1n)
R1 in1 a 1k
C1 a 0 100f
R2 in2 b 1k
C2 b 0 100f

.control
set num_threads=1
tran 20p 2n
set filetype=binary
write measure_rc.raw v(a) v(b)
set filetype=ascii
write measure_rc_ascii.raw v(a) v(b)
ac dec 2 1meg 1g
set filetype=binary
write measure_rc_ac.raw v(a)
quit
.endc
.end
