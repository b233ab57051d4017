write margin of the bitcell
.include ../spice/alpzet_bitcell.sp

* a 1 is written with the bitlines swapped, then the wordline ramps slowly against bl low
vdd vdd 0 {vdd}
vwl wl_src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 10n 0 210n {vdd})
vbl bl_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vblb blb_src 0 pwl(0 0 5n 0 5.1n {vdd})
rwl wl_src wl 200
rbl bl_src bl 200                  ; write driver and mux in series
rblb blb_src blb 200
xcell bl blb wl q qb vdd 0 alpzet_bitcell

.control
set num_threads=1
tran 20p 210n
meas tran held find v(q) at=9n
meas tran supply find v(vdd) at=9n
meas tran flip_wl find v(wl) when v(q)=v(qb) cross=1 from=10n
if held < 0.9 * supply
  echo "error: the cell did not hold the 1 written before the ramp"
else
  let write_margin_mv = (supply - flip_wl) * 1000
  echo "write_margin_mv = $&write_margin_mv"
end
.endc
.end
