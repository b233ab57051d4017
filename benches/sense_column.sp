bitline split at sense enable, the first read after an idle, driven from the clock through the control block
.include ../spice/alpzet_bitcell.sp
.include ../spice/alpzet_rowdec.sp
.include ../spice/alpzet_colmux.sp
.include ../spice/alpzet_wdrv.sp
.include ../spice/alpzet_sense.sp
.include ../spice/alpzet_delay.sp
.include ../spice/alpzet_ctrl.sp
.include bench_cells.sp

* The bench starts at full supply from an operating point with every cell and latch set by .ic, which is
* the end of an idle of any length, so the wordline drivers' shared supply starts from its standby sag.
* Word 0 is read once: bit 0 holds a 0 and bit 1 a 1, and the rest of each column holds the opposite value.
vsupply vdd 0 {vdd}
vbuffers vddb 0 {vdd}

* one read of word 0, inputs valid from 0.8 ns before the clock edge to 0.4 ns after it
vclk clk_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
xclk clk_src clk vddb 0 inbuf
vce ce_src 0 pwl(0 0 0.7n 0 0.8n {vdd} 1.9n {vdd} 2n 0)
xce ce_src ce vddb 0 inbuf
vword word_src 0 pwl(0 {vdd} 0.7n {vdd} 0.8n 0 1.9n 0 2n {vdd})
xwe word_src we vddb 0 inbuf
xaddr0 word_src addr0 vddb 0 inbuf
xaddr1 word_src addr1 vddb 0 inbuf
xaddr2 word_src addr2 vddb 0 inbuf
xaddr3 word_src addr3 vddb 0 inbuf
xaddr4 word_src addr4 vddb 0 inbuf
xdin0 word_src din0 vddb 0 inbuf
xdin1 word_src din1 vddb 0 inbuf
xdin2 word_src din2 vddb 0 inbuf
xdin3 word_src din3 vddb 0 inbuf
xdin4 word_src din4 vddb 0 inbuf
xdin5 word_src din5 vddb 0 inbuf
xdin6 word_src din6 vddb 0 inbuf
xdin7 word_src din7 vddb 0 inbuf

* control, timing and the row decoder as in the macro
xctrl clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ a1 a2 a3 a4 rsel0_b rsel1_b wsel0 wsel1 pre_b wlen wen rdstart isolate_b cut header_b d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 alpzet_ctrl
xdelay rdstart sae isolate_b cut vdd 0 alpzet_delay
xrowdec a1 a2 a3 a4 wlen header_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 alpzet_rowdec

* row 0: the cells read in columns 0 and 2, the rest on precharged bitlines
xcell0 bl0 blb0 wl0 q0 qb0 vdd 0 alpzet_bitcell
xrow1 vdd vdd wl0 rq1 rqb1 vdd 0 alpzet_bitcell
xcell1 bl2 blb2 wl0 q1 qb1 vdd 0 alpzet_bitcell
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
xcol0_1 bl0 blb0 wl1 c0q1 c0qb1 vdd 0 alpzet_bitcell
xcol0_2 bl0 blb0 wl2 c0q2 c0qb2 vdd 0 alpzet_bitcell
xcol0_3 bl0 blb0 wl3 c0q3 c0qb3 vdd 0 alpzet_bitcell
xcol0_4 bl0 blb0 wl4 c0q4 c0qb4 vdd 0 alpzet_bitcell
xcol0_5 bl0 blb0 wl5 c0q5 c0qb5 vdd 0 alpzet_bitcell
xcol0_6 bl0 blb0 wl6 c0q6 c0qb6 vdd 0 alpzet_bitcell
xcol0_7 bl0 blb0 wl7 c0q7 c0qb7 vdd 0 alpzet_bitcell
xcol0_8 bl0 blb0 wl8 c0q8 c0qb8 vdd 0 alpzet_bitcell
xcol0_9 bl0 blb0 wl9 c0q9 c0qb9 vdd 0 alpzet_bitcell
xcol0_10 bl0 blb0 wl10 c0q10 c0qb10 vdd 0 alpzet_bitcell
xcol0_11 bl0 blb0 wl11 c0q11 c0qb11 vdd 0 alpzet_bitcell
xcol0_12 bl0 blb0 wl12 c0q12 c0qb12 vdd 0 alpzet_bitcell
xcol0_13 bl0 blb0 wl13 c0q13 c0qb13 vdd 0 alpzet_bitcell
xcol0_14 bl0 blb0 wl14 c0q14 c0qb14 vdd 0 alpzet_bitcell
xcol0_15 bl0 blb0 wl15 c0q15 c0qb15 vdd 0 alpzet_bitcell

* the rest of column 2
xcol2_1 bl2 blb2 wl1 c2q1 c2qb1 vdd 0 alpzet_bitcell
xcol2_2 bl2 blb2 wl2 c2q2 c2qb2 vdd 0 alpzet_bitcell
xcol2_3 bl2 blb2 wl3 c2q3 c2qb3 vdd 0 alpzet_bitcell
xcol2_4 bl2 blb2 wl4 c2q4 c2qb4 vdd 0 alpzet_bitcell
xcol2_5 bl2 blb2 wl5 c2q5 c2qb5 vdd 0 alpzet_bitcell
xcol2_6 bl2 blb2 wl6 c2q6 c2qb6 vdd 0 alpzet_bitcell
xcol2_7 bl2 blb2 wl7 c2q7 c2qb7 vdd 0 alpzet_bitcell
xcol2_8 bl2 blb2 wl8 c2q8 c2qb8 vdd 0 alpzet_bitcell
xcol2_9 bl2 blb2 wl9 c2q9 c2qb9 vdd 0 alpzet_bitcell
xcol2_10 bl2 blb2 wl10 c2q10 c2qb10 vdd 0 alpzet_bitcell
xcol2_11 bl2 blb2 wl11 c2q11 c2qb11 vdd 0 alpzet_bitcell
xcol2_12 bl2 blb2 wl12 c2q12 c2qb12 vdd 0 alpzet_bitcell
xcol2_13 bl2 blb2 wl13 c2q13 c2qb13 vdd 0 alpzet_bitcell
xcol2_14 bl2 blb2 wl14 c2q14 c2qb14 vdd 0 alpzet_bitcell
xcol2_15 bl2 blb2 wl15 c2q15 c2qb15 vdd 0 alpzet_bitcell

* the unselected column of each pair; the bitline and wordline wire comes with the extracted cells
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cbl3 bl3 0 30f
cblb3 blb3 0 30f

* bits 0 and 1
xmux0 bl0 blb0 bl1 blb1 pre_b rsel0_b rsel1_b wsel0 wsel1 sa0 sab0 wd0 wdb0 vdd 0 alpzet_colmux
xwdrv0 d0 wen wd0 wdb0 vdd 0 alpzet_wdrv
xsense0 sa0 sab0 sae dout0 vdd 0 alpzet_sense
xload0 dout0 0 doutload
xmux1 bl2 blb2 bl3 blb3 pre_b rsel0_b rsel1_b wsel0 wsel1 sa1 sab1 wd1 wdb1 vdd 0 alpzet_colmux
xwdrv1 d1 wen wd1 wdb1 vdd 0 alpzet_wdrv
xsense1 sa1 sab1 sae dout1 vdd 0 alpzet_sense
xload1 dout1 0 doutload

* the other six bits, which load the control lines and sae as in the macro
.subckt other_bit pre_b rsel0_b rsel1_b wsel0 wsel1 d wen sae vdd vss
xmux bl blb bl_other blb_other pre_b rsel0_b rsel1_b wsel0 wsel1 sa sab wd wdb vdd vss alpzet_colmux
xwdrv d wen wd wdb vdd vss alpzet_wdrv
xsense sa sab sae dout vdd vss alpzet_sense
cbl bl vss 30f
cblb blb vss 30f
cbl_other bl_other vss 30f
cblb_other blb_other vss 30f
.ends
xbit2 pre_b rsel0_b rsel1_b wsel0 wsel1 d2 wen sae vdd 0 other_bit
xbit3 pre_b rsel0_b rsel1_b wsel0 wsel1 d3 wen sae vdd 0 other_bit
xbit4 pre_b rsel0_b rsel1_b wsel0 wsel1 d4 wen sae vdd 0 other_bit
xbit5 pre_b rsel0_b rsel1_b wsel0 wsel1 d5 wen sae vdd 0 other_bit
xbit6 pre_b rsel0_b rsel1_b wsel0 wsel1 d6 wen sae vdd 0 other_bit
xbit7 pre_b rsel0_b rsel1_b wsel0 wsel1 d7 wen sae vdd 0 other_bit

* stored data
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0
.ic v(c0q1)={vdd} v(c0qb1)=0 v(c0q2)={vdd} v(c0qb2)=0 v(c0q3)={vdd} v(c0qb3)=0
.ic v(c0q4)={vdd} v(c0qb4)=0 v(c0q5)={vdd} v(c0qb5)=0 v(c0q6)={vdd} v(c0qb6)=0
.ic v(c0q7)={vdd} v(c0qb7)=0 v(c0q8)={vdd} v(c0qb8)=0 v(c0q9)={vdd} v(c0qb9)=0
.ic v(c0q10)={vdd} v(c0qb10)=0 v(c0q11)={vdd} v(c0qb11)=0 v(c0q12)={vdd} v(c0qb12)=0
.ic v(c0q13)={vdd} v(c0qb13)=0 v(c0q14)={vdd} v(c0qb14)=0 v(c0q15)={vdd} v(c0qb15)=0
.ic v(c2qb1)={vdd} v(c2q1)=0 v(c2qb2)={vdd} v(c2q2)=0 v(c2qb3)={vdd} v(c2q3)=0
.ic v(c2qb4)={vdd} v(c2q4)=0 v(c2qb5)={vdd} v(c2q5)=0 v(c2qb6)={vdd} v(c2q6)=0
.ic v(c2qb7)={vdd} v(c2q7)=0 v(c2qb8)={vdd} v(c2q8)=0 v(c2qb9)={vdd} v(c2q9)=0
.ic v(c2qb10)={vdd} v(c2q10)=0 v(c2qb11)={vdd} v(c2q11)=0 v(c2qb12)={vdd} v(c2q12)=0
.ic v(c2qb13)={vdd} v(c2q13)=0 v(c2qb14)={vdd} v(c2q14)=0 v(c2qb15)={vdd} v(c2q15)=0
.ic v(rq1)=0 v(rqb1)={vdd} v(rq3)=0 v(rqb3)={vdd} v(rq4)=0 v(rqb4)={vdd} v(rq5)=0 v(rqb5)={vdd}
.ic v(rq6)=0 v(rqb6)={vdd} v(rq7)=0 v(rqb7)={vdd} v(rq8)=0 v(rqb8)={vdd} v(rq9)=0 v(rqb9)={vdd}
.ic v(rq10)=0 v(rqb10)={vdd} v(rq11)=0 v(rqb11)={vdd} v(rq12)=0 v(rqb12)={vdd} v(rq13)=0 v(rqb13)={vdd}
.ic v(rq14)=0 v(rqb14)={vdd} v(rq15)=0 v(rqb15)={vdd}
.ic v(xsense0.q)=0 v(xsense0.qn)={vdd} v(xsense1.q)=0 v(xsense1.qn)={vdd} v(xbit2.xsense.q)=0 v(xbit2.xsense.qn)={vdd}
.ic v(xbit3.xsense.q)=0 v(xbit3.xsense.qn)={vdd} v(xbit4.xsense.q)=0 v(xbit4.xsense.qn)={vdd} v(xbit5.xsense.q)=0 v(xbit5.xsense.qn)={vdd}
.ic v(xbit6.xsense.q)=0 v(xbit6.xsense.qn)={vdd} v(xbit7.xsense.q)=0 v(xbit7.xsense.qn)={vdd}
.ic v(wd0)={vdd} v(wdb0)={vdd} v(wd1)={vdd} v(wdb1)={vdd}
.ic v(xbit2.wd)={vdd} v(xbit2.wdb)={vdd} v(xbit3.wd)={vdd} v(xbit3.wdb)={vdd} v(xbit4.wd)={vdd} v(xbit4.wdb)={vdd}
.ic v(xbit5.wd)={vdd} v(xbit5.wdb)={vdd} v(xbit6.wd)={vdd} v(xbit6.wdb)={vdd} v(xbit7.wd)={vdd} v(xbit7.wdb)={vdd}

.csparam half={vdd/2}

* Trapezoidal integration at a relative tolerance of 1e-4 keeps the split within 0.7 % of a run
* capped at a 5 ps step, at about the CPU of gear at 3e-4, which read it 1.2 to 3.5 % high. A
* truncation error tolerance of 12 in place of 7 saves 15 % of the iterations, and the split stays
* as close to that run, 2.3 mV high on average over two samples at each corner.
* Newton from zero never converges here, and gmin stepping took a third of the run, so the operating
* point starts from every node's idle level. `make idle` writes the file again when nodes change.
.include sense_column_idle.inc
.option reltol=1e-4 trtol=12 klu method=trap

.control
set num_threads=1
save v(sae) v(sa0) v(sab0) v(sa1) v(sab1) v(xrowdec.vwl)
let stop_level = 1.2 * half
stop when v(sae) > $&stop_level
tran 0.5n 6n
let sae_up = -1
meas tran sae_up when v(sae)=$&half rise=1
if sae_up < 0
  echo "error: sae never rose"
  quit 1
end
meas tran vwl_standby find v(xrowdec.vwl) at=0
meas tran sa0_at_sae find v(sa0) at=$&sae_up
meas tran sab0_at_sae find v(sab0) at=$&sae_up
meas tran sa1_at_sae find v(sa1) at=$&sae_up
meas tran sab1_at_sae find v(sab1) at=$&sae_up
let split0_mv = (sab0_at_sae - sa0_at_sae) * 1e3
let split1_mv = (sa1_at_sae - sab1_at_sae) * 1e3
let sae_ns = sae_up * 1e9
echo "sae_ns = $&sae_ns"
echo "vwl_standby_v = $&vwl_standby"
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
.endc
.end
