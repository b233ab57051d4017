.subckt alpzet_ctrl clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ a1 a2 a3 a4 rsel0_b rsel1_b wsel0 wsel1 pre_b wlen wen rdstart isolate_b cut header_b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* clock buffer
xclk0 clk clk_b vdd vss ctrl_inv wn=0.30u wp=0.60u
xclk1 clk_b clk_i vdd vss ctrl_inv wn=0.60u wp=1.20u plength=0.15u

* latch enable
* The latches open only once the uncut wordline enable and the write enable are both low, because
* after a read the cut wlen is already low and would let the next address in under an open row.
* The enable's fall is stretched by four slow stages so that the wordline is down before new data
* reaches a write driver.
xhold0 wlon hold1 vdd vss ctrl_inv wn=0.15u wp=0.30u nlength=0.25u plength=0.25u ; minimum width and long channels: slow and small
xhold1 hold1 hold2 vdd vss ctrl_inv wn=0.15u wp=0.30u nlength=0.25u plength=0.25u
xhold2 hold2 hold3 vdd vss ctrl_inv wn=0.15u wp=0.30u nlength=0.25u plength=0.25u
xhold3 hold3 wlon_late vdd vss ctrl_inv wn=0.15u wp=0.30u nlength=0.25u plength=0.25u
xhold4 wlon wlon_late row_idle vdd vss ctrl_nor2 ; rises only when wlon and its delayed copy are both low
xopen clk_b wen_b row_idle open_b vdd vss ctrl_nand3
xopen1 open_b open vdd vss ctrl_inv wn=1.00u wp=2.00u          ; 15 latches

* input latches
xlce ce open open_b ce_l vdd vss ctrl_latch
xlwe we open open_b we_l vdd vss ctrl_latch
xla0 addr0 open open_b a0 vdd vss ctrl_latch
xla1 addr1 open open_b a1 vdd vss ctrl_latch
xla2 addr2 open open_b a2 vdd vss ctrl_latch
xla3 addr3 open open_b a3 vdd vss ctrl_latch
xla4 addr4 open open_b a4 vdd vss ctrl_latch
xld0 din0 open open_b d0 vdd vss ctrl_latch
xld1 din1 open open_b d1 vdd vss ctrl_latch
xld2 din2 open open_b d2 vdd vss ctrl_latch
xld3 din3 open open_b d3 vdd vss ctrl_latch
xld4 din4 open open_b d4 vdd vss ctrl_latch
xld5 din5 open open_b d5 vdd vss ctrl_latch
xld6 din6 open open_b d6 vdd vss ctrl_latch
xld7 din7 open open_b d7 vdd vss ctrl_latch

* access starts on clk with ce
xact0 clk_i ce_l act_b vdd vss ctrl_nand2 wn=1.20u wp=0.60u  ; n stack off in standby
xact1 act_b act vdd vss ctrl_inv wn=0.60u wp=1.50u plength=0.15u ; 9 um of gates; off in standby

* precharge ends with the access and starts only once wlon and wen have fallen
xpre0 act wlon wen pre_n vdd vss ctrl_nor3 wn=0.50u wp=1.50u
xpre1 pre_n pre_x vdd vss ctrl_inv wn=0.30u wp=0.60u
xpre1e pre_n pre_e vdd vss ctrl_inv wn=0.60u wp=1.20u plength=0.15u ; own copy for the wordline and write enables
xpre2 pre_x pre_y vdd vss ctrl_inv wn=0.80u wp=1.60u
xpre3 pre_y pre_b vdd vss ctrl_inv wn=2.00u wp=4.00u plength=0.18u ; 72 precharge, equaliser and sense-node gates, long p for standby

* wordline on
* Taken from the precharge chain's second stage rather than the loaded pre_b, so the wordline no
* longer waits for the whole release. The wordline path behind it is five stages longer than the
* two left to pre_b, which rises past VDD - |Vtp| about 0.3 ns before the wordline at ss.
xwlon0 act pre_e wlon_b vdd vss ctrl_nand2 wn=1.20u wp=1.20u
xwlon1 wlon_b wlon vdd vss ctrl_inv wn=0.30u wp=0.60u

* wordline enable, cut by the delay chain in a read
xwlen0 wlon_b cut wlen vdd vss ctrl_nor2 wn=2.40u wp=2.40u ; wide n for the read cut, on in standby

* wordline driver supply
* The header turns on with the latched ce, which follows CE through the open latches during the
* setup time, so vwl has recovered from its standby sag before the first wordline after an idle
* rises. It stays on until the delayed wlon has fallen, so vwl is held while a wordline falls.
xhdr0 ce_l wlon_late hdr_n vdd vss ctrl_nor2
xhdr1 hdr_n hdr_p vdd vss ctrl_inv wn=0.30u wp=0.60u
xhdr2 hdr_p header_b vdd vss ctrl_inv wn=1.00u wp=2.00u plength=0.15u ; header gate, 13.2 um

* write and read enables
xwe_b we_l we_lb vdd vss ctrl_inv wn=0.15u wp=0.30u
* wen is taken from act and pre_e, as wlon is, so the drivers pull the bitline down before the
* wordline opens the row.
xwen0 act pre_e we_l wen_b vdd vss ctrl_nand3
xwen1 wen_b wen vdd vss ctrl_inv wn=1.50u wp=4.00u plength=0.18u ; 32 driver gates, off in standby; 3 um at 0.13 leaked 28 nA
xrds0 wlon we_lb rds_b vdd vss ctrl_nand2
xrds1 rds_b rdstart vdd vss ctrl_inv wn=0.30u wp=0.60u

* column selects
xa0_b a0 a0_b vdd vss ctrl_inv wn=0.15u wp=0.30u
* The write mux opens from act, before the wordline, onto wd and wdb still precharged, so a
* bitline is never left to the cell alone while the driver is off.
xwse0 act we_l wse_b vdd vss ctrl_nand2
xwse1 wse_b wse vdd vss ctrl_inv wn=0.60u wp=1.20u
xws0 wse a0_b ws0_b vdd vss ctrl_nand2
xws0d ws0_b wsel0 vdd vss ctrl_inv wn=1.00u wp=2.00u plength=0.18u ; 16 write-mux gates
xws1 wse a0 ws1_b vdd vss ctrl_nand2
xws1d ws1_b wsel1 vdd vss ctrl_inv wn=1.00u wp=2.00u plength=0.18u
xrs0 we_lb a0_b rs0 vdd vss ctrl_and2
xrs0d rs0 isolate_b rsel0_b vdd vss ctrl_nand2 wn=0.60u wp=1.20u ; 16 read-mux gates, off as sae fires
xrs1 we_lb a0 rs1 vdd vss ctrl_and2
xrs1d rs1 isolate_b rsel1_b vdd vss ctrl_nand2 wn=0.60u wp=1.20u

* estimated wire
* The periphery is not drawn, so each line that leaves the block carries the wire it would have
* under the drawn array (58.6 x 21.6 um): 0.39 fF/um on Metal3 across the eight bit slices and
* 0.24 fF/um on Metal2 along the row decoder, the extracted figures of the array's wordlines and
* bitlines. The control block and the delay chain sit in the corner beside bit 0 and row 0.
cwpre_b pre_b vss 22.9f       ; 58.6 um across the slices
cwrsel0_b rsel0_b vss 22.9f   ; 58.6 um across the slices
cwrsel1_b rsel1_b vss 22.9f   ; 58.6 um across the slices
cwwsel0 wsel0 vss 22.9f       ; 58.6 um across the slices
cwwsel1 wsel1 vss 22.9f       ; 58.6 um across the slices
cwwen wen vss 22.9f           ; 58.6 um across the slices
cwd0 d0 vss 1.4f              ; 3.7 um to the middle of slice 0
cwd1 d1 vss 4.3f              ; 11 um to the middle of slice 1
cwd2 d2 vss 7.1f              ; 18.3 um to the middle of slice 2
cwd3 d3 vss 10.0f             ; 25.6 um to the middle of slice 3
cwd4 d4 vss 12.9f             ; 33 um to the middle of slice 4
cwd5 d5 vss 15.7f             ; 40.3 um to the middle of slice 5
cwd6 d6 vss 18.6f             ; 47.6 um to the middle of slice 6
cwd7 d7 vss 21.4f             ; 54.9 um to the middle of slice 7
cwa1 a1 vss 5.2f              ; 21.6 um along the decoder
cwa2 a2 vss 5.2f              ; 21.6 um along the decoder
cwa3 a3 vss 5.2f              ; 21.6 um along the decoder
cwa4 a4 vss 5.2f              ; 21.6 um along the decoder
cwwlen wlen vss 5.2f          ; 21.6 um along the decoder
cwheader_b header_b vss 5.2f  ; 21.6 um along the decoder
cwrdstart rdstart vss 2.4f    ; 10 um to the delay chain
.ends

.subckt ctrl_inv a y vdd vss wn=0.30u wp=0.60u nlength=0.13u plength=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xn y a vss vss sg13_lv_nmos w={wn} l={nlength} ng=1
.ends

.subckt ctrl_nand2 a b y vdd vss wn=0.60u wp=0.60u
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn1 y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

.subckt ctrl_nand3 a b c y vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=0.80u l=0.15u ng=1              ; all three off in standby
xp2 y b vdd vdd sg13_lv_pmos w=0.80u l=0.15u ng=1
xp3 y c vdd vdd sg13_lv_pmos w=0.80u l=0.15u ng=1
xn1 y a m1 vss sg13_lv_nmos w=1.20u l=0.13u ng=1              ; drives the latches' en_b directly
xn2 m1 b m2 vss sg13_lv_nmos w=1.20u l=0.13u ng=1
xn3 m2 c vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1
.ends

.subckt ctrl_and2 a b y vdd vss
xnand a b y_b vdd vss ctrl_nand2
xinv y_b y vdd vss ctrl_inv wn=0.30u wp=0.60u
.ends

.subckt ctrl_nor2 a b y vdd vss wn=0.40u wp=1.20u
xp1 mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

.subckt ctrl_nor3 a b c y vdd vss wn=0.30u wp=1.50u
xp1 m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp3 y c m2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn3 y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

* transparent while en is high
.subckt ctrl_latch d en en_b q vdd vss
* input delay
* the input is delayed by two slow stages so that it reaches the gate after the latch has closed,
* which keeps the hold time short against the clock buffer and enable gate
xd1 d d1 vdd vss ctrl_inv wn=0.15u wp=0.30u nlength=0.25u plength=0.25u
xd2 d1 d2 vdd vss ctrl_inv wn=0.15u wp=0.30u nlength=0.25u plength=0.25u

* pass gate and storage
xtn d2 en n vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xtp d2 en_b n vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xi1p nb n vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xi1n nb n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfp1 f1 nb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xfp2 n en f1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xfn2 n en_b f2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfn1 f2 nb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* output
xop q nb vdd vdd sg13_lv_pmos w=0.60u l=0.18u ng=1       ; off in standby while q is low
xon q nb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends
