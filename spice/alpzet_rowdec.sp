.subckt alpzet_rowdec_pre lo hi p0_b p1_b p2_b p3_b vdd vss
* The address path settles before wlen rises, so its pull-ups use long channels to cut standby leakage.

* complements
xnlo lo_b lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xplo lo_b lo vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1
xnhi hi_b hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xphi hi_b hi vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1

* hi=0 lo=0
xn0a p0_b lo_b m0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn0b m0 hi_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp0a p0_b lo_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xp0b p0_b hi_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* hi=0 lo=1
xn1a p1_b lo m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn1b m1 hi_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1a p1_b lo vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xp1b p1_b hi_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* hi=1 lo=0
xn2a p2_b lo_b m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn2b m2 hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp2a p2_b lo_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xp2b p2_b hi vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* hi=1 lo=1
xn3a p3_b lo m3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn3b m3 hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp3a p3_b lo vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xp3b p3_b hi vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
.ends

.subckt alpzet_rowdec_row pa_b pb_b wlen_p vwl wl vdd vss
* row select
xns1 sel pa_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xns2 sel pb_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xps1 ps pa_b vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1
xps2 sel pb_b ps vdd sg13_lv_pmos w=0.4u l=0.25u ng=1

* enable gate
xng1 row_b wlen_p mg vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; wlen_p on top, it arrives last; stack off in standby
xng2 mg sel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpg1 row_b wlen_p vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1   ; the read cut, into 9.2 um of driver gates
xpg2 row_b sel vdd vdd sg13_lv_pmos w=0.3u l=0.18u ng=1   ; only holds unselected rows high

* wordline driver
xpd wl row_b vwl vdd sg13_lv_pmos w=7.2u l=0.13u ng=4
xnd wl row_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends

.subckt alpzet_rowdec a1 a2 a3 a4 wlen header_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
* enable buffer
xnw1 wlen_b wlen vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1
xpw1 wlen_b wlen vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=2
xnw2 wlen_p wlen_b vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2   ; the read cut, into 16 enable gates
xpw2 wlen_p wlen_b vdd vdd sg13_lv_pmos w=10.8u l=0.18u ng=6   ; off in standby, long channel for leakage

* driver supply header
* The driver pull-ups share vwl behind one header that is off between accesses. Stacked under
* it, the 16 idle drivers leak more than an order of magnitude less.
xph vwl header_b vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=6

* predecode
xprea a1 a2 pa0_b pa1_b pa2_b pa3_b vdd vss alpzet_rowdec_pre
xpreb a3 a4 pb0_b pb1_b pb2_b pb3_b vdd vss alpzet_rowdec_pre

* rows
xrow0 pa0_b pb0_b wlen_p vwl wl0 vdd vss alpzet_rowdec_row
xrow1 pa1_b pb0_b wlen_p vwl wl1 vdd vss alpzet_rowdec_row
xrow2 pa2_b pb0_b wlen_p vwl wl2 vdd vss alpzet_rowdec_row
xrow3 pa3_b pb0_b wlen_p vwl wl3 vdd vss alpzet_rowdec_row
xrow4 pa0_b pb1_b wlen_p vwl wl4 vdd vss alpzet_rowdec_row
xrow5 pa1_b pb1_b wlen_p vwl wl5 vdd vss alpzet_rowdec_row
xrow6 pa2_b pb1_b wlen_p vwl wl6 vdd vss alpzet_rowdec_row
xrow7 pa3_b pb1_b wlen_p vwl wl7 vdd vss alpzet_rowdec_row
xrow8 pa0_b pb2_b wlen_p vwl wl8 vdd vss alpzet_rowdec_row
xrow9 pa1_b pb2_b wlen_p vwl wl9 vdd vss alpzet_rowdec_row
xrow10 pa2_b pb2_b wlen_p vwl wl10 vdd vss alpzet_rowdec_row
xrow11 pa3_b pb2_b wlen_p vwl wl11 vdd vss alpzet_rowdec_row
xrow12 pa0_b pb3_b wlen_p vwl wl12 vdd vss alpzet_rowdec_row
xrow13 pa1_b pb3_b wlen_p vwl wl13 vdd vss alpzet_rowdec_row
xrow14 pa2_b pb3_b wlen_p vwl wl14 vdd vss alpzet_rowdec_row
xrow15 pa3_b pb3_b wlen_p vwl wl15 vdd vss alpzet_rowdec_row

* estimated wire
cwwlen_p wlen_p vss 5.2f      ; 21.6 um along the decoder
cwvwl vwl vss 5.2f            ; 21.6 um along the decoder
cwpa0_b pa0_b vss 5.2f        ; 21.6 um along the decoder
cwpa1_b pa1_b vss 5.2f        ; 21.6 um along the decoder
cwpa2_b pa2_b vss 5.2f        ; 21.6 um along the decoder
cwpa3_b pa3_b vss 5.2f        ; 21.6 um along the decoder
cwpb0_b pb0_b vss 5.2f        ; 21.6 um along the decoder
cwpb1_b pb1_b vss 5.2f        ; 21.6 um along the decoder
cwpb2_b pb2_b vss 5.2f        ; 21.6 um along the decoder
cwpb3_b pb3_b vss 5.2f        ; 21.6 um along the decoder
.ends
