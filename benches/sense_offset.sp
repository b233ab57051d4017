sense amplifier offset and read delay
.include ../spice/alpzet_sense.sp

* bitline pair
* The first read takes dpre and the second din. Each step presets dout with a
* large zero, so a one is read as dout rising whatever the last run left.
.param din=0
.param dpre=-0.15
.param vcm={vdd-0.06}
.csparam half={vdd/2}

vvdd vdd 0 {vdd}
vsae sae_src 0 pulse(0 {vdd} 0.3n 100p 100p 0.8n 3.7n)
rsae sae_src sae 1k
vsa sa_src 0 pwl(0 {vcm+dpre/2} 1.4n {vcm+dpre/2} 1.5n {vcm+din/2})
vsab sab_src 0 pwl(0 {vcm-dpre/2} 1.4n {vcm-dpre/2} 1.5n {vcm-din/2})
rsa sa_src sa 10k
rsab sab_src sab 10k
xcsa sa 0 cap_cmim w=3.6u l=3.6u
xcsab sab 0 cap_cmim w=3.6u l=3.6u

xsa sa sab sae dout vdd 0 alpzet_sense
xload dout 0 cap_cmim w=3.12u l=3.12u

.control
set num_threads=1
option noinit
* trim search
* A failed meas leaves the -1 set before it, which is caught below.
set lo = -0.064
set hi = 0.064
set step = 1
repeat 7
  let mid = ($lo + $hi) / 2
  alterparam din = $&mid
  reset
  tran 5p 5.6n
  let level = -1
  meas tran level find v(dout) at=5.5n
  if level < -0.5
    echo "error: dout not measured at step $step"
    quit 1
  end
  if level > half
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  let next = $step + 1
  set step = "$&next"
  destroy all
end
let offset = -1000 * ($lo + $hi) / 2
if abs(offset) > 63
  echo "error: offset beyond the search range"
  quit 1
end
echo "offset_mv = $&offset"


* read delay with a 100 mV split, both directions
alterparam dpre = -0.15
alterparam din = 0.1
reset
tran 5p 5.6n
let rise = -1
meas tran rise trig v(sae) val=$&half rise=1 td=3.5n targ v(dout) val=$&half rise=1 td=3.5n
set rise_delay = "$&rise"
alterparam dpre = 0.15
alterparam din = -0.1
reset
tran 5p 5.6n
let fall = -1
meas tran fall trig v(sae) val=$&half rise=1 td=3.5n targ v(dout) val=$&half fall=1 td=3.5n
if $rise_delay < 0 or fall < 0
  echo "error: read delay not measured"
  quit 1
end
let delay = 1e9 * fall
if $rise_delay > fall
  let delay = 1e9 * $rise_delay
end
echo "sae_to_dout_ns = $&delay"
.endc
.end
