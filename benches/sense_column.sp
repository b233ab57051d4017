bitline split at sense enable, driven from the clock through the control block
.include ../spice/alpzet_bitcell.sp
.include ../spice/alpzet_rowdec.sp
.include ../spice/alpzet_colmux.sp
.include ../spice/alpzet_wdrv.sp
.include ../spice/alpzet_sense.sp
.include ../spice/alpzet_delay.sp
.include ../spice/alpzet_ctrl.sp
.include bench_cells.sp
.include stimulus/sense_sources.inc

* control, timing and the row decoder as in the macro
xctrl clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ a1 a2 a3 a4 rsel0_b rsel1_b wsel0 wsel1 pre_b wlen wen rdstart isolate_b cut header_b d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 alpzet_ctrl
xdelay rdstart sae isolate_b cut vdd 0 alpzet_delay
xrowdec a1 a2 a3 a4 wlen header_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 alpzet_rowdec

* the measured cell, row 0 and column 0
xcell bl0 blb0 wl0 q qb vdd 0 alpzet_bitcell

* the rest of row 0, on precharged bitlines
xrow1 vdd vdd wl0 rq1 rqb1 vdd 0 alpzet_bitcell
xrow2 vdd vdd wl0 rq2 rqb2 vdd 0 alpzet_bitcell
xrow3 vdd vdd wl0 rq3 rqb3 vdd 0 alpzet_bitcell
xrow4 vdd vdd wl0 rq4 rqb4 vdd 0 alpzet_bitcell
xrow5 vdd vdd wl0 rq5 rqb5 vdd 0 alpzet_bitcell
xrow6 vdd vdd wl0 rq6 rqb6 vdd 0 alpzet_bitcell
xrow7 vdd vdd wl0 rq7 rqb7 vdd 0 alpzet_bitcell
xrow8 vdd vdd wl0 rq8 rqb8 vdd 0 alpzet_bitcell
xrow9 vdd vdd wl0 rq9 rqb9 vdd 0 alpzet_bitcell
xrow10 vdd vdd wl0 rq10 rqb10 vdd 0 alpzet_bitcell
xrow11 vdd vdd wl0 rq11 rqb11 vdd 0 alpzet_bitcell
xrow12 vdd vdd wl0 rq12 rqb12 vdd 0 alpzet_bitcell
xrow13 vdd vdd wl0 rq13 rqb13 vdd 0 alpzet_bitcell
xrow14 vdd vdd wl0 rq14 rqb14 vdd 0 alpzet_bitcell
xrow15 vdd vdd wl0 rq15 rqb15 vdd 0 alpzet_bitcell

* the rest of column 0
xcol1 bl0 blb0 wl1 cq1 cqb1 vdd 0 alpzet_bitcell
xcol2 bl0 blb0 wl2 cq2 cqb2 vdd 0 alpzet_bitcell
xcol3 bl0 blb0 wl3 cq3 cqb3 vdd 0 alpzet_bitcell
xcol4 bl0 blb0 wl4 cq4 cqb4 vdd 0 alpzet_bitcell
xcol5 bl0 blb0 wl5 cq5 cqb5 vdd 0 alpzet_bitcell
xcol6 bl0 blb0 wl6 cq6 cqb6 vdd 0 alpzet_bitcell
xcol7 bl0 blb0 wl7 cq7 cqb7 vdd 0 alpzet_bitcell
xcol8 bl0 blb0 wl8 cq8 cqb8 vdd 0 alpzet_bitcell
xcol9 bl0 blb0 wl9 cq9 cqb9 vdd 0 alpzet_bitcell
xcol10 bl0 blb0 wl10 cq10 cqb10 vdd 0 alpzet_bitcell
xcol11 bl0 blb0 wl11 cq11 cqb11 vdd 0 alpzet_bitcell
xcol12 bl0 blb0 wl12 cq12 cqb12 vdd 0 alpzet_bitcell
xcol13 bl0 blb0 wl13 cq13 cqb13 vdd 0 alpzet_bitcell
xcol14 bl0 blb0 wl14 cq14 cqb14 vdd 0 alpzet_bitcell
xcol15 bl0 blb0 wl15 cq15 cqb15 vdd 0 alpzet_bitcell

* wire loads as estimated for the array
cbl0 bl0 0 8f
cblb0 blb0 0 8f
cwl0 wl0 0 10f

* the unselected column of the pair
cbl1 bl1 0 30f
cblb1 blb1 0 30f

* bit 0 periphery
xmux bl0 blb0 bl1 blb1 pre_b rsel0_b rsel1_b wsel0 wsel1 sa sab wd wdb vdd 0 alpzet_colmux
xwdrv d0 wen wd wdb vdd 0 alpzet_wdrv
xsense0 sa sab sae dout0 vdd 0 alpzet_sense
xload0 dout0 0 doutload

* the other seven sense amplifiers on sae
xsense1 vdd vdd sae dummy1 vdd 0 alpzet_sense
xsense2 vdd vdd sae dummy2 vdd 0 alpzet_sense
xsense3 vdd vdd sae dummy3 vdd 0 alpzet_sense
xsense4 vdd vdd sae dummy4 vdd 0 alpzet_sense
xsense5 vdd vdd sae dummy5 vdd 0 alpzet_sense
xsense6 vdd vdd sae dummy6 vdd 0 alpzet_sense
xsense7 vdd vdd sae dummy7 vdd 0 alpzet_sense

.control
set num_threads=1
save v(vdd) v(sae) v(sa) v(sab)
.include stimulus/sense_run.inc
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
.endc
.end
