.subckt alpzet_delay in sae isolate_b cut vdd vss
* delay chain
* The first stage sets the wordline cut and the second the isolation and sae, so each is trimmed
* by its own length. With the sharp cut the wordline's pulse sets the split, and the second stage
* went from 0.40u to 0.25u: the first read after an idle splits 258 mV at sf and 317 mV at tt
* (means of 30 mismatch samples of the sense bench, extracted cells).
xd1p n1 in vdd vdd sg13_lv_pmos w=0.30u l=0.20u ng=1
xd1n n1 in vss vss sg13_lv_nmos w=0.15u l=0.20u ng=1
xd2p n2 n1 vdd vdd sg13_lv_pmos w=0.30u l=0.25u ng=1
xd2n n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1

* sae falls with in, without the chain's delay
xg1p sae_b n2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xg2p sae_b in vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xg1n sae_b n2 mid vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xg2n mid in vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1

* read mux isolation
* A copy of sae_b without the buffer's load falls ahead of sae, so the sense nodes leave the
* bitlines before the latch kicks back. Its pull-down is kept weak so that the read selects turn
* off only shortly before sae. Isolated 0.26 ns ahead of sae at ss, the floating sense nodes sagged
* as the latch fired and it took 0.54 ns to set, against 0.37 ns at 0.07 ns ahead.
xi1p isolate_b n2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xi2p isolate_b in vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xi1n isolate_b n2 imid vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xi2n imid in vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1

* wordline cut
* Taken after the first stage, because the cut passes five more gates to the wordline and the
* bitline falls about 1.4 V/ns at ss. A cut from sae closed the wordline 0.70 ns after sae at ss
* and the read bitline reached ground.
xc1p cut n1 vdd vdd sg13_lv_pmos w=1.20u l=0.18u ng=1   ; into the wordline enable's 2.4 um pull-down; off in standby
xc1n cut n1 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1

* buffer for eight sense amplifiers
xbp sae sae_b vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1
xbn sae sae_b vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1

* estimated wire
cwsae sae vss 22.9f           ; 58.6 um across the slices
cwisolate_b isolate_b vss 2.4f   ; 10 um to the read-select gates
cwcut cut vss 2.4f            ; 10 um to the control block
.ends
