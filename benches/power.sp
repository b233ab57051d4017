supply power of the macro at 100 MHz, reads and writes alternating
.include ../spice/alpzet.sp
.include bench_cells.sp
.include stimulus/power_sources.inc

.include macro_dut.inc
.option klu

.control
set num_threads=1
save v(vdd) i(vsupply)
.include stimulus/power_run.inc

echo "power_mw = $&power_mw"
.endc
.end
