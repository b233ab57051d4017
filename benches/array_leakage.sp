standby leakage of the array alone
.include ../spice/alpzet_bitcell.sp
.include ../spice/alpzet_array.sp

* The stand-in drivers and precharge run from vdrive. Bitline leakage through the access devices
* reaches the array from vdrive, so the array's leakage is the sum of both supplies' currents.
vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3
+ blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 alpzet_array

.include array_leakage_state.inc

.control
set num_threads=1
.include array_leakage_run.inc

if lost = 0
  echo "leakage_na_per_bit = $&leakage_na_per_bit"
  echo "cell_supply_na_per_bit = $&cell_supply_na_per_bit"
  echo "bitline_leakage_na_per_bit = $&bitline_na_per_bit"
else
  echo "error: $&lost cells lost their state"
end
.endc
.end
