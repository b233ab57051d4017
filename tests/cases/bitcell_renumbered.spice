* alpzet_bitcell as an extractor may write it: devices renumbered and reordered, channel ends
* swapped, one device continued over two lines, and the cell between two other subcircuits
.subckt alpzet_dummy a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends alpzet_dummy

.SUBCKT alpzet_bitcell bl blb wl q qb vdd vss
X7 QB WL BLB VSS sg13_lv_nmos ad=93.37499f pd=1u as=0.10425p ps=1.39u w=0.15u l=0.15u pre_layout=0
X12 vss q qb vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X3 vdd qb q vdd sg13_lv_pmos w=0.15u l=0.2u pre_layout=0
Cw10 q qb 1.0059e-16
X9 q wl bl vss sg13_lv_nmos w=0.15u
+ l=0.15u pre_layout=0 ; access on the q side, written drain last
X1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.2u pre_layout=0
X4 vss qb q vss sg13_lv_nmos w=0.52u l=0.13u ng=2 pre_layout=0
.ENDS alpzet_bitcell

.subckt alpzet_other a vss
X0 a a vss vss sg13_lv_pmos w=1u l=0.13u
.ends alpzet_other
