standby leakage of the macro
.include ../spice/alpzet.sp
.include bench_cells.sp

* standby: ce and clk low, no access
* the supply is at full level from the start and every bistable node is set by .ic, the one
* bench that does not write its cells, because 32 writes would cost more than the rest of the run
vsupply vdd 0 {vdd}
vbuffers vddb 0 {vdd}
vlow low 0 0
xclk low clk vddb 0 inbuf
xce low ce vddb 0 inbuf
xwe low we vddb 0 inbuf
xaddr0 low addr0 vddb 0 inbuf
xaddr1 low addr1 vddb 0 inbuf
xaddr2 low addr2 vddb 0 inbuf
xaddr3 low addr3 vddb 0 inbuf
xaddr4 low addr4 vddb 0 inbuf
xdin0 low din0 vddb 0 inbuf
xdin1 low din1 vddb 0 inbuf
xdin2 low din2 vddb 0 inbuf
xdin3 low din3 vddb 0 inbuf
xdin4 low din4 vddb 0 inbuf
xdin5 low din5 vddb 0 inbuf
xdin6 low din6 vddb 0 inbuf
xdin7 low din7 vddb 0 inbuf

.include macro_dut.inc
.option klu

.include stimulus/leakage_state.inc

.control
set num_threads=1
.include stimulus/leakage_run.inc

if lost = 0
  echo "leakage_na_per_bit = $&leakage_na_per_bit"
else
  echo "error: $&lost cells or outputs lost their state"
end
.endc
.end
