.subckt alpzet_delay in sae vdd vss
* delay chain
* Two stages at l=0.20u give a bitline split at SAE of 200 mV at sf, -20 C, 1.08 V, no mismatch,
* against 135 mV at l=0.13u and 281 mV at l=0.30u (sense bench, 2026-12-25), so the chain is
* trimmed by length. At 0.20u the sense rows' worst sigma/mean is 0.104 at sf, a Z of 9.6.
xd1p n1 in vdd vdd sg13_lv_pmos w=0.30u l=0.20u ng=1
xd1n n1 in vss vss sg13_lv_nmos w=0.15u l=0.20u ng=1
xd2p n2 n1 vdd vdd sg13_lv_pmos w=0.30u l=0.20u ng=1
xd2n n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.20u ng=1

* sae falls with in, without the chain's delay
xg1p sae_b n2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xg2p sae_b in vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xg1n sae_b n2 mid vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xg2n mid in vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1

* buffer for eight sense amplifiers
xbp sae sae_b vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1
xbn sae sae_b vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1
.ends
