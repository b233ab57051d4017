* alpzet row decoder check

.include ../spice/alpzet_rowdec.sp

vdd vdd 0 {vdd}
vcell cell 0 {vdd}

* address walk, one row per cycle
va1 sa1 0 pwl(0 0 17n 0 17.1n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 47n 0 47.1n {vdd})
ra1 sa1 a1 1k
va2 sa2 0 pwl(0 0 22n 0 22.1n {vdd} 37n {vdd} 37.1n 0 42n 0 42.1n {vdd} 47n {vdd} 47.1n 0)
ra2 sa2 a2 1k
va3 sa3 0 pwl(0 0 17n 0 17.1n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd} 32n {vdd} 32.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0)
ra3 sa3 a3 1k
va4 sa4 0 pwl(0 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 37n 0 37.1n {vdd} 42n {vdd} 42.1n 0 47n 0 47.1n {vdd})
ra4 sa4 a4 1k
vwlen swlen 0 pulse(0 {vdd} 13.5n 0.1n 0.1n 2n 5n 8)
vheader header_b 0 pulse({vdd} 0 13.3n 0.1n 0.1n 2.4n 5n 8)
rwlen swlen wlen 1k

xdec a1 a2 a3 a4 wlen header_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 alpzet_rowdec

* 16 cells per wordline, two access gates each, and the wire
* The cell terminals sit on their own supply so that vdd carries only the decoder current.
xcell0 cell wl0 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire0 wl0 0 10f
xcell1 cell wl1 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire1 wl1 0 10f
xcell2 cell wl2 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire2 wl2 0 10f
xcell3 cell wl3 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire3 wl3 0 10f
xcell4 cell wl4 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire4 wl4 0 10f
xcell5 cell wl5 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire5 wl5 0 10f
xcell6 cell wl6 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire6 wl6 0 10f
xcell7 cell wl7 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire7 wl7 0 10f
xcell8 cell wl8 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire8 wl8 0 10f
xcell9 cell wl9 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire9 wl9 0 10f
xcell10 cell wl10 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire10 wl10 0 10f
xcell11 cell wl11 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire11 wl11 0 10f
xcell12 cell wl12 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire12 wl12 0 10f
xcell13 cell wl13 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire13 wl13 0 10f
xcell14 cell wl14 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire14 wl14 0 10f
xcell15 cell wl15 cell 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=32
cwire15 wl15 0 10f

.control
set num_threads=1
tran 2p 52n 0 10p

* standby current
* The vwl rail needs about 200 ns to droop to its standby level after a cycle,
* so the standby current is taken before the first cycle, at the operating point.
meas tran ileak avg i(vdd) from=1n to=11n

let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let rise_worst = 0
let fall_worst = 0
let slew_worst = 0
let residue_worst = 0
let glitch_worst = 0
let passes = 0
let glitch_passes = 0
let k = 0

* selected wordline, one cycle per row
foreach r 0 5 10 15 3 12 6 9
  let tk = 12e-9 + k * 5e-9
  let ton = tk + 1.5e-9
  let toff = ton + 2.1e-9
  let tdone = toff + 1e-9
  meas tran d_rise trig v(wlen) val=$&half rise=1 td=$&tk targ v(wl$r) val=$&half rise=1 td=$&tk
  meas tran d_fall trig v(wlen) val=$&half fall=1 td=$&tk targ v(wl$r) val=$&half fall=1 td=$&tk
  meas tran s_rise trig v(wl$r) val=$&low rise=1 td=$&tk targ v(wl$r) val=$&high rise=1 td=$&tk
  meas tran s_fall trig v(wl$r) val=$&high fall=1 td=$&tk targ v(wl$r) val=$&low fall=1 td=$&tk
  meas tran residue find v(wl$r) at=$&tdone
  if length(d_rise) > 0 & length(d_fall) > 0 & length(s_rise) > 0 & length(s_fall) > 0 & length(residue) > 0
    let passes = passes + 1
    let rise_worst = max(rise_worst, d_rise)
    let fall_worst = max(fall_worst, d_fall)
    let slew_worst = max(slew_worst, max(s_rise, s_fall))
    let residue_worst = max(residue_worst, abs(residue))
  end
  unlet d_rise d_fall s_rise s_fall residue

  * unselected wordlines while wlen is high
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $n <> $r
      meas tran peak max v(wl$n) from=$&ton to=$&toff
      if length(peak) > 0
        let glitch_passes = glitch_passes + 1
        let glitch_worst = max(glitch_worst, peak)
      end
      unlet peak
    end
  end
  let k = k + 1
end

* report
if passes = 8
  let wl_rise_ns = rise_worst * 1e9
  let wl_fall_ns = fall_worst * 1e9
  let wl_slew_ns = slew_worst * 1e9
  let wl_residue_mv = residue_worst * 1e3
  print wl_rise_ns wl_fall_ns wl_slew_ns wl_residue_mv
end
if glitch_passes = 120
  let glitch_mv = glitch_worst * 1e3
  print glitch_mv
end
if length(ileak) > 0
  let leakage_na = -ileak * 1e9
  print leakage_na
end
.endc

.end
