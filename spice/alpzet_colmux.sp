.subckt alpzet_colmux bl0 blb0 bl1 blb1 pre_b rsel0_b rsel1_b wsel0 wsel1 sa sab wd wdb vdd vss
* bitline precharge and equalise
xpc0 bl0 pre_b vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1    ; recovers a full write swing in well under half a cycle
xpcb0 blb0 pre_b vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xeq0 bl0 pre_b blb0 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xpc1 bl1 pre_b vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xpcb1 blb1 pre_b vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xeq1 bl1 pre_b blb1 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

* sense input precharge
xpcs sa pre_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xpcsb sab pre_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xeqs sa pre_b sab vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

* read mux
xr0 bl0 rsel0_b sa vdd sg13_lv_pmos w=0.60u l=0.13u ng=1    ; wide so the sense node follows the bitline within the window
xrb0 blb0 rsel0_b sab vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xr1 bl1 rsel1_b sa vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xrb1 blb1 rsel1_b sab vdd sg13_lv_pmos w=0.60u l=0.13u ng=1

* bitline keepers
* The nmos write mux passes only VDD - Vtn, so the line that stays high in a write is held at VDD
* by the one across from it. Both are off while the pair is precharged.
xk0 bl0 blb0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1    ; 0.30u let the high side of a write sag to 89.7 % at fs on the extracted array
xkb0 blb0 bl0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xk1 bl1 blb1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xkb1 blb1 bl1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1

* write mux
xw0 wd wsel0 bl0 vss sg13_lv_nmos w=1.20u l=0.13u ng=1      ; in series with the driver's pull-down, so wider than the cell's access device
xwb0 wdb wsel0 blb0 vss sg13_lv_nmos w=1.20u l=0.13u ng=1
xw1 wd wsel1 bl1 vss sg13_lv_nmos w=1.20u l=0.13u ng=1
xwb1 wdb wsel1 blb1 vss sg13_lv_nmos w=1.20u l=0.13u ng=1
.ends
