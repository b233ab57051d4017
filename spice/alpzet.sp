.include alpzet_bitcell.sp
.include alpzet_array.sp
.include alpzet_rowdec.sp
.include alpzet_colmux.sp
.include alpzet_wdrv.sp
.include alpzet_sense.sp
.include alpzet_delay.sp
.include alpzet_ctrl.sp

.subckt alpzet clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss

* control and timing
xctrl clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ a1 a2 a3 a4 rsel0_b rsel1_b wsel0 wsel1 pre_b wlen wen rdstart isolate_b cut header_b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss alpzet_ctrl
xdelay rdstart sae isolate_b cut vdd vss alpzet_delay

* rows
xrowdec a1 a2 a3 a4 wlen header_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss alpzet_rowdec
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss alpzet_array

* bit 0 on columns 0 and 1, bit b on columns 2b and 2b+1
xmux0 bl0 blb0 bl1 blb1 pre_b rsel0_b rsel1_b wsel0 wsel1 sa0 sab0 wd0 wdb0 vdd vss alpzet_colmux
xmux1 bl2 blb2 bl3 blb3 pre_b rsel0_b rsel1_b wsel0 wsel1 sa1 sab1 wd1 wdb1 vdd vss alpzet_colmux
xmux2 bl4 blb4 bl5 blb5 pre_b rsel0_b rsel1_b wsel0 wsel1 sa2 sab2 wd2 wdb2 vdd vss alpzet_colmux
xmux3 bl6 blb6 bl7 blb7 pre_b rsel0_b rsel1_b wsel0 wsel1 sa3 sab3 wd3 wdb3 vdd vss alpzet_colmux
xmux4 bl8 blb8 bl9 blb9 pre_b rsel0_b rsel1_b wsel0 wsel1 sa4 sab4 wd4 wdb4 vdd vss alpzet_colmux
xmux5 bl10 blb10 bl11 blb11 pre_b rsel0_b rsel1_b wsel0 wsel1 sa5 sab5 wd5 wdb5 vdd vss alpzet_colmux
xmux6 bl12 blb12 bl13 blb13 pre_b rsel0_b rsel1_b wsel0 wsel1 sa6 sab6 wd6 wdb6 vdd vss alpzet_colmux
xmux7 bl14 blb14 bl15 blb15 pre_b rsel0_b rsel1_b wsel0 wsel1 sa7 sab7 wd7 wdb7 vdd vss alpzet_colmux

* write drivers
xwdrv0 d0 wen wd0 wdb0 vdd vss alpzet_wdrv
xwdrv1 d1 wen wd1 wdb1 vdd vss alpzet_wdrv
xwdrv2 d2 wen wd2 wdb2 vdd vss alpzet_wdrv
xwdrv3 d3 wen wd3 wdb3 vdd vss alpzet_wdrv
xwdrv4 d4 wen wd4 wdb4 vdd vss alpzet_wdrv
xwdrv5 d5 wen wd5 wdb5 vdd vss alpzet_wdrv
xwdrv6 d6 wen wd6 wdb6 vdd vss alpzet_wdrv
xwdrv7 d7 wen wd7 wdb7 vdd vss alpzet_wdrv

* sense amplifiers
xsense0 sa0 sab0 sae dout0 vdd vss alpzet_sense
xsense1 sa1 sab1 sae dout1 vdd vss alpzet_sense
xsense2 sa2 sab2 sae dout2 vdd vss alpzet_sense
xsense3 sa3 sab3 sae dout3 vdd vss alpzet_sense
xsense4 sa4 sab4 sae dout4 vdd vss alpzet_sense
xsense5 sa5 sab5 sae dout5 vdd vss alpzet_sense
xsense6 sa6 sab6 sae dout6 vdd vss alpzet_sense
xsense7 sa7 sab7 sae dout7 vdd vss alpzet_sense
.ends
