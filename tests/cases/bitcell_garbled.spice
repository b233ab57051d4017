* alpzet_bitcell with the two access devices' gates on q and qb, as a netlist with swapped
* columns would give: no device is on the wordline
.subckt alpzet_bitcell bl blb wl q qb vdd vss
X0 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
X1 vdd q qb vdd sg13_lv_pmos w=0.15u l=0.2u
X2 vss q qb vss sg13_lv_nmos w=0.5u l=0.13u
X3 bl q wl vss sg13_lv_nmos w=0.15u l=0.15u
X4 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.2u
X5 qb blb wl vss sg13_lv_nmos w=0.15u l=0.15u
.ends alpzet_bitcell
