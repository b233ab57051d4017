write margin of the bitcell through the write driver and column mux
.include ../spice/alpzet_bitcell.sp
.include ../spice/alpzet_colmux.sp
.include ../spice/alpzet_wdrv.sp
.include bench_cells.sp
.csparam vsup={vdd}

* One dc sweep of step writes both ways, each point starting from the one before, so the cell
* holds its state until it flips. From 0.2 to 1.2 the wordline rises against data 0 and Q flips
* from 1 to 0, and from 1.6 to 2.6 it rises against data 1 and Q flips back.
* Newton can settle a bistable circuit on any of its solutions after a jump, and data turning
* flips the driver's latch and the keepers in one step. Two bench devices therefore hold the
* cell while the row is closed: setqb at the first point (so Q starts at 1) and setq while data
* turns. Both are released before the wordline rises.
vdd vdd 0 {vdd}
vstep step 0 0
bwl wl 0 v = pwl(v(step), 0, 0, 0.2, 0, 1.2, {vdd}, 1.3, 0, 1.6, 0, 2.6, {vdd})
bdata data_src 0 v = pwl(v(step), 0, 0, 1.4, 0, 1.5, {vdd}, 2.6, {vdd})
bsetqb setqb 0 v = pwl(v(step), 0, {vdd}, 0.1, {vdd}, 0.2, 0, 2.6, 0)
bsetq setq 0 v = pwl(v(step), 0, 0, 1.3, 0, 1.35, {vdd}, 1.55, {vdd}, 1.6, 0, 2.6, 0)
vwen wen_src 0 {vdd}
vwsel wsel_src 0 {vdd}
xdata data_src d vdd 0 inbuf
xwen wen_src wen vdd 0 inbuf
xwsel wsel_src wsel0 vdd 0 inbuf

* column 0 of the pair is written, with precharge and read mux off
* The other column and the sense nodes float at VDD in the macro. They are tied to it here because
* a floating node leaves the dc solution to gmin.
xmux bl0 blb0 vdd vdd vdd vdd vdd wsel0 0 vdd vdd wd wdb vdd 0 alpzet_colmux
xwdrv d wen wd wdb vdd 0 alpzet_wdrv
xcell bl0 blb0 wl q qb vdd 0 alpzet_bitcell
xsetqb qb setqb 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xsetq q setq 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1

.control
set num_threads=1
save v(wl) v(q) v(qb)
dc vstep 0 2.6 1m

* a missing flip leaves the preset value behind
let q_start = 1e9
let q_between = 1e9
let flip_q0 = 1e9
let flip_q1 = 1e9
meas dc q_start find v(q) at=0.2
meas dc q_between find v(q) at=1.6
meas dc flip_q0 find v(wl) when v(q)=v(qb) fall=1 from=0.2
meas dc flip_q1 find v(wl) when v(q)=v(qb) rise=1 from=1.6

if q_start lt 0.9 * vsup
  echo "error: the cell did not start with Q at 1"
else
  if flip_q0 ge 1e9
    echo "error: Q never flipped from 1 to 0"
  else
    if q_between gt 0.1 * vsup
      echo "error: the cell did not hold the 0 between the writes"
    else
      if flip_q1 ge 1e9
        echo "error: Q never flipped from 0 to 1"
      else
        let write_margin_q0_mv = (vsup - flip_q0) * 1e3
        let write_margin_q1_mv = (vsup - flip_q1) * 1e3
        let write_margin_mv = write_margin_q0_mv
        if write_margin_q1_mv lt write_margin_q0_mv
          let write_margin_mv = write_margin_q1_mv
        end
        echo "write_margin_q0_mv = $&write_margin_q0_mv"
        echo "write_margin_q1_mv = $&write_margin_q1_mv"
        echo "write_margin_mv = $&write_margin_mv"
      end
    end
  end
end
.endc
.end
