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
.include stimulus/access_run.inc

if missing > 0
  echo "error: $&missing measures failed, an edge or a window is missing"
else
  echo "wl_to_sae_ns = $&wl_to_sae_ns"
  echo "split_at_sae_mv = $&split_at_sae_mv"
  echo "read_high_bitline_pct = $&read_high_bitline_pct"
  echo "read_low_bitline_pct = $&read_low_bitline_pct"
  echo "write_high_bitline_pct = $&write_high_bitline_pct"
  echo "write_path_low_mv = $&write_path_low_mv"
  echo "vwl_low_mv = $&vwl_low_mv"
  echo "wl_peak_mv = $&wl_peak_mv"
  if rails = 0
    echo "access_ns = $&access_ns"
  else
    echo "error: $&rails outputs were not at the opposite rail before a measured read"
  end
end
.endc
.end
