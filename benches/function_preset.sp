checkerboard preset by .ic, its inverse written over it and read back at 100 MHz
.include ../spice/alpzet.sp
.include bench_cells.sp
.include stimulus/function_preset_sources.inc
.include macro_dut.inc
* Trapezoidal integration takes about a fifth fewer iterations than gear, and a truncation error
* tolerance of 10 against the default 7 a further 4 to 13 %, with every bit the same at every
* corner. A relative tolerance of 2e-3 or a charge tolerance of 2e-14 on top stopped halves with a
* timestep too small at the clock's input buffer.
.option klu trtol=10 method=trap

* the leakage bench's standby state: checkerboard in every cell, 0 in every output latch
.include stimulus/leakage_state.inc

.control
set num_threads=1
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.sae) v(xdut.wlen)
.include stimulus/function_preset_run.inc

if missing = 0
  echo "wlen_after_read_mv = $&wlen_after_read_mv"
  echo "scored_bits = $&scored"
  echo "wrong_bits = $&errors"
else
  echo "error: $&missing measures failed"
end
rusage all
.endc
.end
