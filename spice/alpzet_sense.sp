.subckt alpzet_sense sa sab sae dout vdd vss
* tail and input pair
xtail tail sae vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; a 1u tail saves 1 mV of sigma but is 80 ps slower at ss
xin1 da sa tail vss sg13_lv_nmos w=10u l=0.13u ng=4     ; 1.3 um2 for Vt match, wide rather than long since W/L divides down the latch offset
xin2 db sab tail vss sg13_lv_nmos w=10u l=0.13u ng=4

* cross-coupled latch
xn1 qa qb da vss sg13_lv_nmos w=3u l=0.2u ng=1          ; the pair is in triode at this common mode, so these count almost 1:1 at the input
xn2 qb qa db vss sg13_lv_nmos w=3u l=0.2u ng=1
xp1 qa qb vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1       ; turn on late and add little offset, small to keep qa and qb light
xp2 qb qa vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1

* reset
xr1 qa sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xr2 qb sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xr3 da sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xr4 db sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* buffers
* Inverters isolate qa and qb from the latch. A latch gate on them presents a
* load that depends on the stored bit and gives a memory of 1 to 40 mV.
xb1 set qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; small n raises the trip point, so set rises sooner
xb2 set qa vdd vdd sg13_lv_pmos w=2u l=0.18u ng=1      ; off in standby, l cuts its leakage by three
xb3 rst qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb4 rst qb vdd vdd sg13_lv_pmos w=2u l=0.18u ng=1

* nor latch
xs1 q rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xs2 q qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; feedback only, small for standby
xs3 m1 rst vdd vdd sg13_lv_pmos w=1.2u l=0.25u ng=1     ; off the output path, long for standby
xs4 q qn m1 vdd sg13_lv_pmos w=1.2u l=0.25u ng=1
xs5 qn set vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xs6 qn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs7 m2 set vdd vdd sg13_lv_pmos w=1.2u l=0.25u ng=1
xs8 qn q m2 vdd sg13_lv_pmos w=1.2u l=0.25u ng=1

* output driver
* A zero pulls dout down from rst directly, a stage ahead of the latch. sae must
* stay high for about 0.4 ns at ss so that the latch has flipped before rst falls.
xo1 dout qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo2 dout rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo3 m3 rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xo4 dout qn m3 vdd sg13_lv_pmos w=4u l=0.18u ng=1     ; off in standby while dout is low

* dummy load on set
* It matches the driver gates on rst. Without it the offset moves by 6 mV.
xd1 vss set vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd2 vdd set vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* estimated wire
cwdout dout vss 2.4f          ; 10 um to the macro's edge below the slice
.ends
