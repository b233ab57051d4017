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

.include sense_offset_idle.inc
.option reltol=1e-4 method=trap

.control
set num_threads=1
save v(sae) v(sa) v(sab) v(xsa.qa) v(xsa.qb)

* search for the balance point over +-64 mV at the sources
* Each run reads the latch's differential (qb - qa) at probe times after sae, and reads high when qb
* ends above qa. The next input is interpolated from the two runs nearest the balance point, at the
* latest probe where both are still in the latch's linear range, and is placed a margin past that
* estimate, so that the search ends on two runs that decide apart and lie at most width apart.
* The offset is taken between those two from sa minus sab where sae crosses half supply, as the
* split is in the column bench, so the pair's settling and the latch's kickback do not enter it.
let top = 2 * half
let width = 0.1m
let margin = 0.03m
let reach = 64m
let step = 8m
let limit = 0.1 * top
let runs = 10
let probes = 15
let probe_start = 0.1n
let probe_step = 0.05n
let inputs = vector(runs) * 0
let seens = vector(runs) * 0
let ends = vector(runs) * 0
let responses = vector(runs * probes) * 0
let count = 0
let lo = -1
let hi = -1
let near = -1
let other = -1
let estimate = 0
let found = 0
let done = 0
let fraction = 0.5
* The first input is off centre by a quarter millivolt so that a latch with no mismatch does not
* start at its balance point, where it never resolves.
let mid = -0.25m

while count < runs
  let bl_level = top + mid * (mid lt 0)
  let blb_level = top - mid * (mid gt 0)
  alter @vbl[pwl] = [ 0 $&top 0.3n $&top 0.5n $&bl_level ]
  alter @vblb[pwl] = [ 0 $&top 0.3n $&top 0.5n $&blb_level ]
  tran 0.05n 3.5n 0 0.2n

  let fired = -1
  meas tran fired when v(sae)=$&half rise=1
  if fired < 0
    echo "error: sae never rose in run $&count"
    quit 1
  end
  if fired + probe_start + probes * probe_step > time[length(time) - 1]
    echo "error: run $&count ends before its last probe"
    quit 1
  end
  meas tran sa_fired find v(sa) at=$&fired
  meas tran sab_fired find v(sab) at=$&fired
  let inputs[count] = mid
  let seens[count] = sa_fired - sab_fired
  let latch = v(xsa.qb) - v(xsa.qa)
  let ends[count] = latch[length(latch) - 1]
  let k = 0
  while k < probes
    let at = fired + probe_start + k * probe_step
    let below = floor(mean(time lt at) * length(time) + 0.5) - 1
    let responses[count * probes + k] = latch[below] + (latch[below + 1] - latch[below]) * (at - time[below]) / (time[below + 1] - time[below])
    let k = k + 1
  end
  destroy all
  let count = count + 1
  let last = count - 1

  * A latch that has not moved at all is an error. One that has moved by a little has an input
  * within a few microvolts of its balance point, and the side it leans to decides the run.
  if abs(ends[last]) < 1u
    echo "error: latch not resolved in run $&last"
    quit 1
  end
  if inputs[last] >= reach
    if ends[last] < 0
      echo "error: offset beyond the search range"
      quit 1
    end
  end
  if inputs[last] <= -reach
    if ends[last] > 0
      echo "error: offset beyond the search range"
      quit 1
    end
  end

  * bracket: the highest input read low and the lowest read high
  let lo = -1
  let hi = -1
  let i = 0
  while i < count
    if ends[i] < 0
      if lo < 0
        let lo = i
      else
        if inputs[i] > inputs[lo]
          let lo = i
        end
      end
    else
      if hi < 0
        let hi = i
      else
        if inputs[i] < inputs[hi]
          let hi = i
        end
      end
    end
    let i = i + 1
  end

  * pair to interpolate: the bracket once it is narrow, else the two runs nearest the last estimate
  let near = -1
  let other = -1
  if lo >= 0
    if hi >= 0
      if inputs[hi] - inputs[lo] <= width
        let done = 1
        let near = lo
        let other = hi
      end
    end
  end
  if done < 1
    if found < 1
      let estimate = mid
    end
    let i = 0
    while i < count
      if near < 0
        let near = i
      else
        if abs(inputs[i] - estimate) < abs(inputs[near] - estimate)
          let near = i
        end
      end
      let i = i + 1
    end
    let i = 0
    while i < count
      if i ne near
        if other < 0
          let other = i
        else
          if abs(inputs[i] - estimate) < abs(inputs[other] - estimate)
            let other = i
          end
        end
      end
      let i = i + 1
    end
  end

  * estimate at the latest probe in the linear range
  let found = 0
  if other >= 0
    let span = inputs[other] - inputs[near]
    let k = probes - 1
    if span eq 0
      let k = -1
    end
    while k >= 0
      let near_response = responses[near * probes + k]
      let other_response = responses[other * probes + k]
      let rise = other_response - near_response
      let gain = rise / span
      if abs(near_response) <= limit
        if abs(other_response) <= limit
          if gain > 0
            if abs(rise) >= 1m
              let estimate = inputs[near] - near_response / gain
              let found = 1
              break
            end
          end
        end
      end
      let k = k - 1
    end
  end

  if done > 0
    if found > 0
      let fraction = (estimate - inputs[lo]) / (inputs[hi] - inputs[lo])
      let fraction = fraction * (fraction gt 0) * (fraction lt 1) + (fraction ge 1)
    end
    break
  end

  * An estimate on the wrong side of a run moves just inside the bracket, and one beyond a run
  * with nothing past it is dropped for a step.
  if found > 0
    if lo >= 0
      if estimate <= inputs[lo]
        let estimate = inputs[lo] + margin
        let found = hi ge 0
      end
    end
    if hi >= 0
      if estimate >= inputs[hi]
        let estimate = inputs[hi] - margin
        let found = lo ge 0
      end
    end
  end

  * next input: past the estimate as seen from the nearest run, inside the bracket
  if found > 0
    let n = 0
    let i = 1
    while i < count
      if abs(inputs[i] - estimate) < abs(inputs[n] - estimate)
        let n = i
      end
      let i = i + 1
    end
    let side = (estimate ge inputs[n]) - (estimate lt inputs[n])
    let mid = estimate + side * margin
    if lo >= 0
      if mid <= inputs[lo]
        let mid = (estimate + inputs[lo]) / 2
      end
    end
    if hi >= 0
      if mid >= inputs[hi]
        let mid = (estimate + inputs[hi]) / 2
      end
    end
  else
    if lo >= 0
      if hi >= 0
        let mid = (inputs[lo] + inputs[hi]) / 2
      else
        let mid = inputs[lo] + step
      end
    else
      let mid = inputs[hi] - step
    end
    let step = 2 * step
  end
  let mid = mid * (abs(mid) le reach) + reach * (mid gt reach) - reach * (mid lt -reach)
end

if done < 1
  echo "error: offset search not within $&width V after $&count runs"
  quit 1
end
let offset = -1000 * (seens[lo] + fraction * (seens[hi] - seens[lo]))
let resolution = 1000 * (seens[hi] - seens[lo])
echo "offset_runs = $&count"
echo "offset_resolution_mv = $&resolution"
echo "offset_mv = $&offset"
.endc
.end
