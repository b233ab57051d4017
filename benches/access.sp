clock to data out of the whole macro
.include ../spice/alpzet.sp
.include bench_cells.sp
.include stimulus/access_sources.inc

.include macro_dut.inc
.option klu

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
  echo "precharge_to_wordline_ns = $&precharge_to_wordline_ns"
  if rails = 0
    echo "access_ns = $&access_ns"
    echo "dout_hold_ns = $&dout_hold_ns"
  else
    echo "error: $&rails outputs were not at the opposite rail before a measured read"
  end
end
.endc
.end
