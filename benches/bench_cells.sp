* input driver of the benches, standing for a register output and its buffer
.subckt inbuf in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xn1 mid in vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
xn2 out mid vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends

* data output load, a register input and its wire
.subckt doutload out vss
xc out vss cap_cmim w=3.12u l=3.12u
.ends
