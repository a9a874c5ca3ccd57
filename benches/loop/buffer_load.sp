* static code buffer load
.include "${header}"
.include "${cells}"
Vdd vdd 0 {vdd}
Xlow 0 low vdd 0 logic_buffer
Xhigh vdd high vdd 0 logic_buffer
Ilow 0 low DC 0 AC 1
Ihigh 0 high DC 0 AC 1

* Newton finds no operating point for these two buffers at ff, so it starts from the held levels.
.nodeset v(xlow.mid)={vdd} v(low)=0 v(xhigh.mid)=0 v(high)={vdd}
.control
set num_threads=1
ac lin 1 ${probe} ${probe}
print v(low) v(high)
rusage all
quit
.endc
.end
