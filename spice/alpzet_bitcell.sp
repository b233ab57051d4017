.subckt alpzet_bitcell bl blb wl q qb vdd vss
* storage inverters
xpd1 q qb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1   ; the cell's widest device, 183 mV read snm at fs 110 C
xpu1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u ng=1   ; write ratio set by l, 287 mV write margin at sf -20 C
xpd2 qb q vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpu2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.20u ng=1

* access
* The read ratio is set by the access length at minimum width. The kit's sg13_lv nmos leaks more
* as l grows (3.3 nA at 0.3/0.18 against 1.3 nA at 0.3/0.13, ff 110 C), so the length stays short.
xpg1 bl wl q vss sg13_lv_nmos w=0.15u l=0.15u ng=1
xpg2 blb wl qb vss sg13_lv_nmos w=0.15u l=0.15u ng=1
.ends
