.subckt alpzet_wdrv d wen wd wdb vdd vss
* data complement
xpi db d vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xni db d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wd pulled low for a 0
xn1 wd db n1 vss sg13_lv_nmos w=2.00u l=0.13u ng=1          ; two in series with the mux; 1.00u left 256 mV of write margin at sf
xn2 n1 wen vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1

* wdb pulled low for a 1
xn3 wdb d n3 vss sg13_lv_nmos w=2.00u l=0.13u ng=1
xn4 n3 wen vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1

* precharge while wen is low
* Left floating, wd and wdb are coupled below ground by the driver gates before a write.
xpc wd wen vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xpcb wdb wen vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

* cross-coupled hold of the high side
xp1 wd wdb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp2 wdb wd vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
