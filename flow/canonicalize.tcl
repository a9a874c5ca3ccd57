# The front end gives a flop with two asynchronous controls as an asynchronous
# load of a computed value, which no library flop takes. Split each such load
# into the set and clear of the flop that has both, after turning the loads of
# a constant into plain resets.
yosys proc
opt_dff -nodffe -nosdff
techmap {t:$aldff} {t:$aldffe}
dfflegalize -cell {$_DFFSR_PPP_} 01 -cell {$_DFFSR_NPP_} 01 {t:$_ALDFF_*} {t:$_ALDFFE_*}
select -assert-none {t:$aldff} {t:$aldffe} {t:$_ALDFF_*} {t:$_ALDFFE_*}
