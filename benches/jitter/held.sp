* ${title}
.include "${header}"
.include "${netlist}"
* KLU breaks .noise, so the deck keeps the default sparse solver.
.option sparse

Vdd vdd 0 {vdd} ac 1
${fixed}

* BLOCK
${block}

* HELD NETS
${holds}

* SENSED CURRENTS
${senses}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${steps}
rusage all
quit
.endc
.end
