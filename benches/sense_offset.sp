sense amplifier offset through the column mux, fired by the delay chain
.include ../spice/alpzet_bitcell.sp
.include ../spice/alpzet_colmux.sp
.include ../spice/alpzet_sense.sp
.include ../spice/alpzet_delay.sp
.include ../spice/alpzet_ctrl.sp
.include bench_cells.sp

* The pair is precharged, released and pulled apart through 10 kohm from the bench, with the high side
* left at VDD as in a read. The read mux opens from the delay chain ahead of sae, as in the macro.
.csparam half={vdd/2}
vsupply vdd 0 {vdd}
vbuffers vddb 0 {vdd}
vpre pre_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
xpre pre_src pre_b vddb 0 inbuf
vread read_src 0 pwl(0 0 1.4n 0 1.5n {vdd})
xread read_src rdstart vddb 0 inbuf
vbl bl_src 0 pwl(0 {vdd} 0.3n {vdd} 0.5n {vdd})
vblb blb_src 0 pwl(0 {vdd} 0.3n {vdd} 0.5n {vdd})
rbl bl_src bl0 10k
rblb blb_src blb0 10k

* column 0 with its 16 cells, the wordlines low
xcol0 bl0 blb0 0 q0 qb0 vdd 0 alpzet_bitcell
xcol1 bl0 blb0 0 q1 qb1 vdd 0 alpzet_bitcell
xcol2 bl0 blb0 0 q2 qb2 vdd 0 alpzet_bitcell
xcol3 bl0 blb0 0 q3 qb3 vdd 0 alpzet_bitcell
xcol4 bl0 blb0 0 q4 qb4 vdd 0 alpzet_bitcell
xcol5 bl0 blb0 0 q5 qb5 vdd 0 alpzet_bitcell
xcol6 bl0 blb0 0 q6 qb6 vdd 0 alpzet_bitcell
xcol7 bl0 blb0 0 q7 qb7 vdd 0 alpzet_bitcell
xcol8 bl0 blb0 0 q8 qb8 vdd 0 alpzet_bitcell
xcol9 bl0 blb0 0 q9 qb9 vdd 0 alpzet_bitcell
xcol10 bl0 blb0 0 q10 qb10 vdd 0 alpzet_bitcell
xcol11 bl0 blb0 0 q11 qb11 vdd 0 alpzet_bitcell
xcol12 bl0 blb0 0 q12 qb12 vdd 0 alpzet_bitcell
xcol13 bl0 blb0 0 q13 qb13 vdd 0 alpzet_bitcell
xcol14 bl0 blb0 0 q14 qb14 vdd 0 alpzet_bitcell
xcol15 bl0 blb0 0 q15 qb15 vdd 0 alpzet_bitcell
cbl0 bl0 0 8f
cblb0 blb0 0 8f

* the unselected column of the pair
cbl1 bl1 0 30f
cblb1 blb1 0 30f

* column 0 selected for a read, write mux off
xmux bl0 blb0 bl1 blb1 pre_b rsel0_b vdd 0 0 sa sab vdd vdd vdd 0 alpzet_colmux
xrsel vdd isolate_b rsel0_b vdd 0 ctrl_nand2 wn=0.60u wp=1.20u

xdelay rdstart sae isolate_b cut vdd 0 alpzet_delay
xsa sa sab sae dout vdd 0 alpzet_sense
xload dout 0 doutload

* the sae gates of the other seven sense amplifiers, the other seven read-mux pairs and the wire on
* rsel0_b, and the gate for rsel1_b on isolate_b
* Sized by the edges at tt with no mismatch: sae rises from 20 to 80 % in 171 ps here and 172 ps in
* the column bench, and rsel0_b in 168 ps in both, starting 138 and 139 ps after sae. The weak
* isolating gate makes the last of these depend on a few femtofarads, so isolate_b carries a trim
* capacitor that stands for the difference between the two benches' control paths.
xcsae sae 0 cap_cmim w=5.8u l=5.8u
xcrsel rsel0_b 0 cap_cmim w=4.6u l=4.6u
xrsel1 0 isolate_b rsel1_b vdd 0 ctrl_nand2 wn=0.60u wp=1.20u
xciso isolate_b 0 cap_cmim w=1.1u l=1.1u

* cells alternate, so their leakage on the pair is balanced
.ic v(qb0)={vdd} v(q0)=0 v(q1)={vdd} v(qb1)=0 v(qb2)={vdd} v(q2)=0 v(q3)={vdd} v(qb3)=0
.ic v(qb4)={vdd} v(q4)=0 v(q5)={vdd} v(qb5)=0 v(qb6)={vdd} v(q6)=0 v(q7)={vdd} v(qb7)=0
.ic v(qb8)={vdd} v(q8)=0 v(q9)={vdd} v(qb9)=0 v(qb10)={vdd} v(q10)=0 v(q11)={vdd} v(qb11)=0
.ic v(qb12)={vdd} v(q12)=0 v(q13)={vdd} v(qb13)=0 v(qb14)={vdd} v(q14)=0 v(q15)={vdd} v(qb15)=0
.ic v(xsa.q)=0 v(xsa.qn)={vdd}

.option reltol=1e-4 noopiter

.control
set num_threads=1
save v(sae) v(sa) v(sab) v(xsa.qa) v(xsa.qb)

* trim search over +-64 mV at the sources, 1 mV at the end
* The pair's sources are altered in place, which saves loading the circuit again at each step.
* The offset is taken from sa minus sab where sae crosses half supply, as the split is in the column
* bench, so the pair's settling and the latch's kickback do not enter it.
let top = 2 * half
* The range is off centre by half a millivolt so that no step is exactly zero, where a latch with
* no mismatch never resolves.
set lo = -0.064
set hi = 0.0635
let lo_seen = -0.064
let hi_seen = 0.0635
set step = 1
repeat 7
  let mid = ($lo + $hi) / 2
  let bl_level = top + mid * (mid lt 0)
  let blb_level = top - mid * (mid gt 0)
  alter @vbl[pwl] = [ 0 $&top 0.3n $&top 0.5n $&bl_level ]
  alter @vblb[pwl] = [ 0 $&top 0.3n $&top 0.5n $&blb_level ]
  tran 0.05n 8.25n 0 0.2n

  let fired = -1
  meas tran fired when v(sae)=$&half rise=1
  if fired < 0
    echo "error: sae never rose at step $step"
    quit 1
  end
  meas tran sa_fired find v(sa) at=$&fired
  meas tran sab_fired find v(sab) at=$&fired
  let seen = sa_fired - sab_fired

  let last = length(time) - 1
  let level = v(xsa.qb)[last] - v(xsa.qa)[last]
  * Once the sense nodes are isolated the input pair runs out of charge, and a step within a
  * millivolt of the offset can leave the latch still parting at the end. The side it leans to
  * is the decision then, and only a latch that has not moved at all is an error.
  if abs(level) < 1e-3
    echo "error: latch not resolved at step $step"
    quit 1
  end
  if level > 0
    set hi = "$&mid"
    let hi_seen = seen
  else
    set lo = "$&mid"
    let lo_seen = seen
  end
  let next = $step + 1
  set step = "$&next"
  destroy all
end

let centre = 1000 * ($lo + $hi) / 2
if abs(centre) > 63
  echo "error: offset beyond the search range"
  quit 1
end
let offset = -1000 * (lo_seen + hi_seen) / 2
let resolution = 1000 * (hi_seen - lo_seen)
echo "offset_resolution_mv = $&resolution"
echo "offset_mv = $&offset"
.endc
.end
