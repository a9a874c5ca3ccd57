* pulse generator bias
.include "${header}"
.include "${cells}"
Vdd vdd 0 {vdd}
Xbias vbn vdd 0 pg_bias

.control
set num_threads=1
op
print v(xbias.vpg) v(xbias.vdeg) v(xbias.kick) v(xbias.mid) v(vbn)
rusage all
quit
.endc
.end
