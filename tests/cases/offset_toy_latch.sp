stand-in latch with a known balance point, for the offset search of benches/sense_offset.sp in tests/test_sense_search.py
* qb - qa follows the input less the balance point, with a gain that grows exponentially once sae is up
.param vdd=1.2 balance=3.217m start_gain=5 tau=0.1n
.csparam half={vdd/2}
vbl bl_src 0 pwl(0 {vdd} 0.3n {vdd} 0.5n {vdd})
vblb blb_src 0 pwl(0 {vdd} 0.3n {vdd} 0.5n {vdd})
rbl bl_src sa 1
rblb blb_src sab 1
vsae sae 0 pwl(0 0 2n 0 2.1n {vdd})

.subckt toy_latch sa sab sae
bqb qb 0 v = {vdd/2} + {vdd/2} * tanh((time > 2.05n ? {start_gain} * exp((time - 2.05n) / {tau}) : 0) * (v(sa) - v(sab) - {balance}))
bqa qa 0 v = {vdd/2} - {vdd/2} * tanh((time > 2.05n ? {start_gain} * exp((time - 2.05n) / {tau}) : 0) * (v(sa) - v(sab) - {balance}))
.ends
xsa sa sab sae toy_latch
