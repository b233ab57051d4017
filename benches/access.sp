clock to data out of the whole macro
.include ../spice/alpzet.sp
.include bench_cells.sp
.include stimulus/access_sources.inc

xdut clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 alpzet
xload0 dout0 0 doutload
xload1 dout1 0 doutload
xload2 dout2 0 doutload
xload3 dout3 0 doutload
xload4 dout4 0 doutload
xload5 dout5 0 doutload
xload6 dout6 0 doutload
xload7 dout7 0 doutload

.control
set num_threads=1
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.wl15) v(xdut.sae) v(xdut.sa0) v(xdut.sab0)
.include stimulus/access_run.inc

echo "wl_to_sae_ns = $&wl_to_sae_ns"
echo "split_at_sae_mv = $&split_at_sae_mv"

if rails = 0
  echo "access_ns = $&access_ns"
else
  echo "error: $&rails outputs were not at the opposite rail before a measured read"
end
.endc
.end
