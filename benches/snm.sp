read snm of the bitcell from its butterfly
.include ../spice/alpzet_bitcell.sp
.csparam vsup={vdd}

* read condition
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* one node forced at a time, so both halves of the butterfly share one mismatch draw
vq force_q 0 0
vqb force_qb 0 0
rq force_q q 1m
rqb force_qb qb 1e15
xcell bl blb wl q qb vdd 0 alpzet_bitcell

.control
set num_threads=1
dc vq 0 $&vsup 2m
write snm_q.raw v(q) v(qb)

alter rq 1e15
alter rqb 1m
dc vqb 0 $&vsup 2m
write snm_qb.raw v(q) v(qb)
.endc
.end
