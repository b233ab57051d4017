Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and its fix. The
figures come from schematic simulations of the named bench at the named corner.

Standby leakage of the first bitcell
------------------------------------

The first cell set its read ratio with a long access device (0.30/0.35 um) and leaked 18.96 nA a
bit at ff, 1.32 V, 110 C in the leakage bench, against the 10 nA limit. Of the 4.85 uA, 2.62 uA
flowed from the precharged bitlines through the access devices of the cells holding 0 on that side.
The kit's sg13_lv nmos shows a strong reverse short-channel effect: off at 1.32 V and 110 C, a
0.3 um wide device leaks 1.26 nA at l = 0.13 um, 3.27 nA at 0.18 um and 10.2 nA at 0.35 um. The
longer channel that weakens the access device therefore raises its leakage eight times.

The access device was moved to minimum width and 0.15 um, the pull-down widened to 0.50 um to keep
the read ratio, and the pull-up lengthened to 0.20 um to keep the write ratio. Read SNM at fs,
110 C went from 177 mV to 183 mV, write margin at sf, -20 C from 334 mV to 287 mV, and the cell's
own leakage from 13.4 nA to 5.0 nA. The periphery's pull-ups that are off in standby (the
precharge driver, the write-select drivers, the latch-enable gate, the sense amplifier's output
stages) were lengthened to 0.15 or 0.18 um. The macro then leaks 8.71 nA a bit.

Hold time of the input latches
------------------------------

In the first control block the latches closed five gate delays after CLK (clock buffer, a NOR3 of
the enables and two inverters), 0.53 ns after the clock source at ss. A register that changes the
inputs a clock-to-q after the edge would have written into the next word. The enable is now a NAND3
of the inverted clock and the inverted enables, which drives the latches' pass gates directly, and
each latch input passes two slow inverters (l = 0.25 um) so that new data reaches the pass gate
after it has closed. The function bench holds every input for 0.4 ns after the edge and inverts it
afterwards.

Bitline split far above its target
----------------------------------

The first sense-enable chain of four inverters at l = 0.30 um gave a split of 390 mV at sf and
517 mV at ff in the sense bench, about 40 offset sigmas against a target of 8, and spent the access
time and the bitline energy that this margin costs. A chain of two minimum inverters gave 50 mV at
sf, under 6 sigmas. Two inverters at l = 0.20 um gave 115 mV at sf with the first cell and 148 mV
with the second. With the present cell and control, ``signoff sim`` of sense at sf with no
mismatch on 2026-12-25 gave 200 mV at l = 0.20 um, 135 mV at l = 0.13 um and 281 mV at
l = 0.30 um (schematic). The chain stays at 0.20 um, which leaves room for the bitline capacitance
of the drawn array; its sense rows' worst sigma/mean is 0.104 at sf (``signoff run
signoff/alpzet.toml`` of the same day), a Z of 9.6 against 5.9.

Sense bench run time
--------------------

With the offset search in the same deck as the column, every one of its seven steps simulated the
control block, decoder, cells and nine sense amplifiers again, and one run took 4 minutes. The 150
runs of the two sense rows would have taken 75 minutes on 8 cores. The bench is now a command that
runs the column deck and the offset deck on the same mismatch sample, 33 s a run at ss. A global
``reltol=1e-4`` tripled the time of the whole-macro benches against ngspice's default with
``method=gear``, so only gear is set for every run.

Memory in the sense amplifier's output latch
--------------------------------------------

A NAND latch driven straight from the StrongARM outputs loaded them by an amount that depended on
the stored bit, which shifted the next read's offset by up to 43 mV. Two inverters now isolate the
StrongARM from a NOR latch, and dummy gates on the set side balance the output driver's load on the
reset side. The remaining memory is under 0.125 mV.

Wordline driver leakage
-----------------------

Sixteen wordline drivers sized for a 0.1 ns edge leaked about 1.1 uA at ff, 110 C through their
off pull-ups. Their sources sit on a local rail behind one header device that is off while WLEN is
low, which brings the decoder to 148 nA. The wordline rises 0.34 ns after WLEN at ss, over the
0.25 ns of the first budget, and the access time still meets its stretch limit.

Cell LVS with its rails met only through the substrate
------------------------------------------------------

The first drawing of the bit cell carried a vss rail on its top edge and another on its bottom
edge, each shared with the mirrored neighbour. Alone, the cell failed LVS with a device that
"reaches the rest of its net only through the well or substrate", because nothing but the
substrate joined the two rails. A Metal4 strap on the cell's edge now joins them, so the cell is
LVS-clean alone as the analog configuration requires.

Array LVS with a vdd net a column
---------------------------------

Placed 16 by 16, each column's vdd line was its own net and the array failed LVS against a
schematic with one vdd port. A Metal3 vdd bus under row 0 now joins every column's vdd line. The
array's schematic also lost its estimated wire capacitors, which LVS refused as ideal elements and
which the extraction now replaces.

Rules that set the cell's height
--------------------------------

Worked out before drawing, from the kit's logic rules: a contact widening close to the pull-up's
gate breaks the gate-poly to Activ space (Gat.d), so the cell is 1.28 um high, not 1.20 um. A
separate n-tap was under the minimum Activ area, so the well tie is abutted to each pull-up's
source. The substrate tie's pSD needed a taller shape for the pSD area rule. The cell pitch is
3.63 by 1.28 um (4.65 um2), over the 4 um2 aimed at, because each cell has two NMOS to PMOS gaps of
0.64 um from the NWell rules and a 0.54 um edge strip between mirrored columns for the substrate
tie and the wordline contact.

Function bench stopped on the supply ramp
-----------------------------------------

Split into two halves, with KLU and a 0.5 ns maximum step, the function bench on the extracted
array stopped at ss 3.5 ns into the supply ramp with "timestep too small" (node ``clk``), and the
deck's guard printed ``error: 258 measures failed``. The first 30 ns of the ramp half, run by hand
at ss, stopped the same way without KLU and with ``rshunt`` or a larger ``gmin``, and passed with a
maximum step of 0.25, 0.2 or 0.1 ns and with ``reltol=1e-4``. At ff, KLU with a 0.1 ns step still
stopped both halves (the preset half at its first time point), while the same 30 ns without KLU
passed at all five corners in 43 to 58 s of CPU. A 0.25 ns maximum step later stopped a 110 ns
slice of the ramp half at ss on the schematic array (7.3 ns, node ``xclk.mid``), and a 0.1 ns
maximum step stopped the access bench at sf on the extracted array, while the same decks with the
time step capped at their printing step (0.05 ns and 0.02 ns) ran through. Both halves and the
access bench then ran without KLU with the time step capped at their printing step, as the first cut
did, until the CPU budget brought KLU back (Function bench over the CPU budget).

The preset half's operating point, taken at full supply with every cell and output latch set by
``.ic``, cost 400 to 450 s of CPU at ss and ff (gmin stepping failed twice before source stepping
found it). The half now starts its transient from the ``.ic`` levels with no operating point
(``uic``). Its first scored read, word 1 holding 0xFF against output latches preset to 0, came out
at the rail at ss, tt and ff in 46 to 50 s for the first 30 ns.

Function bench over the CPU budget
----------------------------------

With the time step capped at 0.05 ns and no KLU, CI used 309 CPU minutes. Run by hand on the
extracted netlists of that CI run (commit c82f684), the first 60 ns of the preset half at ss took
112 s of CPU, which over the 1,330 ns of both halves at five corners puts the function bench at
about 210 of them. The same 60 ns took 81 s with KLU, 65 s with KLU and a 0.2 ns maximum step, and
65 s with KLU and 0.5 ns (eight runs at once). The device evaluation of the PSP model is about 70 %
of the time (perf), and there are 4 to 5 Newton iterations a time point, so only fewer time points
or a faster matrix solve could help.

KLU with a maximum step of 0.2 or 0.5 ns stopped the ramp half with "timestep too small" at node
``clk`` while the macro's supply was still rising (tt at 4.0 ns with 0.2 ns, sf at 2.5 ns with
0.5 ns). The sparse solver passed the same 12 ns at tt. With a point of the supply's PWL every
0.25 ns along the same linear ramp, the ramp half ran through at all five corners with KLU and a
0.5 ns maximum step, in 673 to 759 s of CPU a half (eight runs on eight cores), and the preset half
in 743 to 817 s (ten runs on eight cores). Both halves scored every bit right at every corner.
Against the CI run, ``wl_to_data_ns`` moved by at most 21 ps (ss and sf, 3 %) and
``wlen_after_read_mv`` by at most 0.6 mV, where the rows ask for at least 0 ns and at most 100 mV.

Three other ways were tried and dropped. A relative tolerance of 5e-3 cut the first 60 ns by 19 %
but stopped eight of the ten halves at nodes ``clk`` and ``xclk.mid`` of the clock's input buffer,
and 0.5 fF and 2 fF on that buffer's nodes did not prevent it. ``method=trap`` stopped the ramp
half at ff. Input sources with smooth tanh edges, which set no breakpoints, left the iteration
count as it was (4,064 against 4,207). The access bench stays at a 0.02 ns step, because a 0.05 ns
cap moved ``access_ns`` by 36 ps at sf and 53 ps at ss. Through ``signoff sim``, KLU alone took
the access bench at tt from 200 to 152 s with the same figures to the fifth digit (checked by hand
at ss, sf and fs), KLU and a 0.5 ns maximum step took the power bench from 218 to 132 s, and KLU
took the leakage bench from 98 to 40 s.

The sense bench's 150 samples were the next largest part. The column deck now runs with KLU and a
relative tolerance of 3e-4, which moved the split by at most 0.2 % against 1e-4 at tt and ss (258.44
against 257.98 mV at tt), and the offset deck's seven transients with a 0.2 ns maximum step, which
left the offset within 0.003 mV. One sample at tt went from 21.4 to 14.4 s of CPU through
``signoff sim``. The next CI run (commit 5277eb7) used 187.3 CPU minutes, and the one after the
change to the sense column deck below (commit f7bab70) 189.3. A third run (commit 92e158a), with
the same circuits and every figure the same, used 200.1, so the budget of 200 is met only within
the machine's own spread of about 6 %. The function bench is still about two thirds of it.

Faster integration was then tried on the function bench again, each half run whole by hand on the
extracted netlists of the CI run of 92e158a, eight to ten runs at once. Trapezoidal integration took
21 to 25 % fewer iterations and scored every bit at the eight halves it finished, but it stopped the
preset half at ss at 91 ns with "timestep too small" at node ``xclk.mid``, the inner node of the
clock's input buffer, while the wordline enable rose 1.3 ns after a clock edge. Each of these still
left a half at ss or sf stopped the same way: ``xmu`` of 0.45, 0.4 and 0.3, ``abstol`` of 1e-11,
``rshunt``, ``vntol`` of 1e-5 and 1e-4, 5 fF on every input buffer's output or on its inner node,
and a buffer with a second stage four times as strong. Fed through 1 kohm instead of the buffer, the
clock moved the stop to ``xctrl.clk_b``, the next node that is held low while the clock is high. A
direct current sweep of ``xclk.mid`` through 0 V, where it sits while the clock is high, gave a smooth
current and slope, so the cause was not found. The same buffer stopped the relative tolerance of 5e-3
and the ramp without its stepped points, and a truncation error tolerance of 14 stopped both halves
at sf there too.

A truncation error tolerance of 10, against the default 7, ran all ten halves with every bit right
in 477,433 iterations against the 522,389 of the CI run of 92e158a (8.6 % fewer, 4 % at tt and 13 %
at sf), and the function decks now use it. Against that CI run ``wl_to_data_ns`` moved by at most
25 ps (ss) and ``wlen_after_read_mv`` by at most 1.2 mV. The CI run of d955501 gave the same
iteration counts, ten halves of 15.1 to 17.6 min of wall time, and 190.3 CPU minutes in all, so the margin
under 200 is about the machine's spread of 6 %.

Sense bench split below the access bench
----------------------------------------

In the CI run of 5277eb7 the sense bench's first read after an idle split 24 % less than the access
bench's read at ss (221.3 against 290.6 mV) and 27 % less at sf (186.8 against 254.5 mV). The idle
was not the cause: the column deck at ss with no mismatch gave 224.7 mV, and 225.7 mV with the
wordline drivers' supply started at full level instead of its standby sag. The wordline, the
isolation of the sense nodes and sense enable followed the clock by the same delays in both benches
(wordline to isolation 0.218 ns in the column deck and 0.223 ns in the access bench at ss). Two
differences between the benches were found.

- The column deck drove the precharge, read select, write select and write enable lines into two
  column muxes and write drivers, where the macro has eight, and its other six sense amplifiers had
  their inputs at VDD. With the other six bits' column mux, write driver and sense amplifier on
  those lines, as in the macro, the column deck at ss gave 247.0 mV.
- The column deck builds its columns from the cell extracted alone, whose shared edge shapes are
  counted in every cell (3.49 fF of wire a cell, against 684 fF over 256 cells, 2.67 fF a cell, in
  the extracted array). The access bench at ss with its array made of cells extracted alone gave
  263.9 mV against 290.6 mV, 9 % less.

The column deck now carries the six bits, which cost it about 10 % more CPU. Through ``signoff sim``
with 30 mismatch samples, the mean split became 243.7 mV at ss and 212.4 mV at sf, 16 % and 17 %
below the access bench, and the sense rows' sigma/mean at sf 0.0957 and 0.0808 (0.1128 and 0.0943
before). The CI run of f7bab70 gave the same figures. The overcount of the cell extracted alone stays, which keeps the sense rows on the
conservative side, and about 6 % of the gap is not accounted for.

Sense column deck's integration
-------------------------------

The relative tolerance of 3e-4 had been set against runs at 1e-4, which share its error. Against the
column deck capped at a 5 ps step, at one mismatch sample each of sf, ss, ff and fs, Gear
integration read the split 1.2 to 3.5 % high at 3e-4 and 0.6 to 2.1 % high at 1e-4, with sense
enable 33 and 39 ps late at sf and ss. Trapezoidal integration at 1e-4 was within -0.2 to +0.7 %, in
3 to 9 % more iterations than Gear at 3e-4, and the column deck now uses it. Its 3.35 ns hold one
clock edge, and no sample stopped at the clock's buffer. All 150 samples ran through ``signoff sim``
at the five corners, and three samples at sf took the same CPU with either setting (51.6 and 51.8
s). In the CI run of d955501 the mean split fell by 1.2 to 1.6 % at every corner (240.7 mV at ss,
209.6 mV at sf), and the sense rows' sigma/mean at sf became 0.0977 and 0.0816.

Offset deck with its precharge inverted
---------------------------------------

The first offset deck through the column mux drove ``pre_b`` low instead of high, so the precharge
held the pair and only about a tenth of the applied differential reached the sense amplifier. 20
of 30 samples at tt stopped with "offset beyond the search range". ``pre_b`` now rises at 0.2 ns,
before the pair is driven, and that run was discarded.

Operating point of the sense decks
----------------------------------

With the cells and latches set by ``.ic`` at full supply, the operating point of the column deck
failed by source stepping on three of 30 samples at tt ("transient op failed, timestep too
small"). Both sense decks now use gmin stepping, which costs about 2.5 s a run. The idle levels
described under Sense bench operating point and offset search later replaced the stepping.

Write margin through the real driver
------------------------------------

Driven through ``alpzet_wdrv`` and ``alpzet_colmux`` instead of 200 ohm, the cell's write margin at
sf, -20 C fell to 255.6 mV with the first driver's 1 um pull-downs. The pull-downs are now 2 um and
the write mux 1.2 um, which gives 275 mV. In the first macro the wordline also rose 0.6 ns before
the write select, so the open row dragged the high bitline to 0.16 V before the driver reached it.
The write select now opens from ``act`` and WEN from ``act`` and the non-overlap signal, both ahead
of the wordline.

A ``.nodeset`` on Q and QB made Newton settle on the cell's metastable point (Q = QB = 0.48 V) in
the write bench's sweep, and turning the data over at a closed wordline flipped the cell at ss,
-20 C, sf, 110 C and ff. Two bench NMOS devices now hold the cell while the row is closed, and the
other column and the sense nodes are tied to VDD so that no node floats in the sweep.

Read isolation and the sense delay
----------------------------------

With the read mux opened (the sense nodes isolated) from the delay chain, the StrongARM pulls its
isolated sense nodes down to about 0.4 to 0.5 V as it fires, so it resolves more slowly. Access at
ss, 1.08 V went from 2.195 ns to 2.888 ns on the schematic and to 3.008 ns on the extracted array,
over the 2.5 ns stretch limit and inside the 4 ns limit. With isolation taken from the chain's
second stage at 0.20 um the split at SAE fell to 143 mV at ss.

The sense bench's first read after an idle then split only 105 mV at tt (extracted cells), against
226 mV at SAE in the access bench. Three causes were found. The header of the wordline drivers
turned on with the access, so the first wordline rose from the sagged ``vwl`` (1.097 V at tt). The
sense bench still carried the estimated 8 fF bitline and 10 fF wordline wire of the schematic array
on top of the extracted cells. And the wordline cut and the isolation were close enough that the
later first wordline was open for about 0.25 ns. The header now turns on with the latched CE during
the setup time, the estimated wire is gone from the sense bench, and the chain's second stage,
which times isolation and SAE, is 0.40 um with the cut unchanged. The first read then splits 197 mV
at sf and 268 mV at tt with no mismatch (``signoff sim`` of sense, 2026-12-25).

Offset search with an isolated latch
------------------------------------

With the sense nodes isolated, a sense amplifier with no mismatch stayed metastable at the search's
first step, which was exactly zero, and a step within a millivolt of the offset left the latch still
parting 1.26 ns after SAE. 30 of 30 samples at sf stopped with "latch not resolved". The search
range is now off centre by half a millivolt, each step runs for 8.25 ns, and the side the latch
leans to decides the step unless it has not moved at all. An early stop on a resolved latch also
left one step of two samples at ss with a single time point, and was removed. The interpolated
search described under Sense bench operating point and offset search later replaced this one.

Supply ramp of the bench buffers
--------------------------------

Ramped together with the macro, the clock's input buffer stopped ngspice with "timestep too small"
(nodes ``clk`` and ``xclk.mid``) 3.3 to 4.7 ns into the ramp, at ss and ff in the function halves
and at sf in the access bench, on the extracted array. The buffers stand for registers that are
already powered, so their supply is now at full level from the start while the macro's supply still
ramps. The access bench at sf then ran through.

Bitline keeper width
--------------------

With 0.30 um keepers the written pair's high bitline sagged to 89.7 % of VDD at fs on the extracted
array, under the 90 % of the project row. At 0.60 um it holds 93.1 %, the read bitline's lowest
point at fs rises from 48.3 % to 50.3 %, and the write margin at sf is unchanged at 275 mV
(``signoff sim`` of access at fs and write at sf, 2026-12-25).

Wire loads on the periphery
---------------------------

The periphery was first simulated with no wire, although its lines run under a drawn array 58.6 um
wide and 21.6 um tall. Every line that leaves its block now carries a capacitor inside the block
that drives it, so the sense decks, which instantiate the blocks without the top level, see it too.
Each is its length times the extracted figures of the drawn array, 0.39 fF/um for a Metal3 line
across the eight bit slices (as the wordlines) and 0.24 fF/um for a Metal2 line along the row
decoder (as the bitlines), with the length beside the capacitor. The lines across the slices carry
22.9 fF, each data line the wire to the middle of its slice (1.4 to 21.4 fF), the address, decoder
enable, header and predecode lines and the decoder's shared supply 5.2 fF, and the lines that stay
in the corner with the control block and the delay chain (``rdstart``, ``cut``, ``isolate_b``) and
each DOUT to the macro's edge 2.4 fF. ``isolate_b`` ends at the two read-select gates in the control
block, so it carries the corner's 10 um and not the width of the slices.

With the loads alone (commit a314dca, ``signoff sim`` with no mismatch, extracted cell and array)
access at ss, 1.08 V went from 2.958 to 3.153 ns, the lowest read bitline at ss from 59.3 % to
44.5 % of VDD, under the 50 % of its row, and power at tt from 0.1885 to 0.2198 mW. The sense
bench's split grew from 244.0 to 272.5 mV at ss and from 212.6 to 243.0 mV at sf (no mismatch, both
from ``signoff sim``), because the cut reached the wordline later. Taken across the slices, 58.6 um of wire on ``isolate_b`` had given 2.935 ns at ss,
because a late isolation makes the latch faster (below).

Access path after the wire loads
--------------------------------

Probed at ss, 1.08 V, 110 C with the loads, the read timeline from CLK at half supply was: ``act``
0.42 ns, ``pre_b`` released 0.92 ns, ``wlon`` 1.38 ns (0.46 ns behind ``pre_b`` through the two
non-overlap inverters and the ``wlon`` gate), ``wlen`` 1.41 ns, the wordline at half supply
1.88 ns, SAE 2.37 ns, the latch's ``set`` 2.77 ns and DOUT rising 3.04 ns. The wordline waited
0.84 ns after ``pre_b`` had passed VDD - 0.3 V. The repairs, each checked with the same probes:

- The wordline and write enables take their non-overlap from a copy of the precharge chain's
  second stage (``pre_e``) rather than from the loaded ``pre_b`` through two inverters. The wordline
  path behind it is five stages longer than the two left to ``pre_b``, and the access bench now
  measures the order in the project row ``precharge_off_before_wordline`` (``pre_b`` through
  VDD - 0.3 V to the wordline through 10 % of VDD). 0.3 V is under the |Vtp| of the precharge pmos
  at every corner (0.307 V at ff, 110 C, the lowest, from a single-device sweep at 100 nA W/L).
- ``act`` drives 9 um of gates and is sized for it (0.6/1.5 um, the pmos at 0.15 um because it is
  off in standby), with a 1.2 um nmos stack in the gate before it.
- The wordline cut is sharper: the cut inverter at 1.2/0.6 um, the pull-down of the ``wlen`` gate
  at 2.4 um and the row enable's pull-up at 3.3 um. The wordline then falls about 0.37 ns after the
  cut at ss, and the lowest read bitline is 64 % of VDD.
- The decoder's enable buffer pulls ``wlen_p`` up through 10.8 um (0.18 um long) and the row select
  stack is 1.5 um, which brings the wordline 0.45 ns after ``wlen``.
- With the sharper cut the split is set by the wordline's pulse, not by sense enable, so the
  chain's second stage went from 0.40 to 0.25 um.
- The latch's cross-coupled nmos went from 0.30 to 0.20 um and its output inverters' nmos from 1 to
  0.5 um, which raises their trip point, so ``set`` and ``rst`` rise sooner.

With these, access at ss was 2.263 ns with ``isolate_b`` still carrying 58.6 um of wire, and 2.449
ns with its 10 um. Isolated 0.26 ns before SAE, the floating sense nodes sagged as the latch fired,
and it took 0.54 ns from SAE to ``set`` against 0.40 ns. The isolating gate's pull-down is now
0.3 um, so ``isolate_b`` falls 0.07 ns before SAE and the read selects turn off in the first
150 ps of the latch's decision. Access at ss was then 2.136 ns at a 0.02 ns step with a clock input
inverter of 0.6/1.2 um, and it is 2.184 ns in the final circuit, whose clock input inverter stayed
at 0.3/0.6 um (below) and whose access deck runs at a 0.03 ns maximum step (14 ps longer than at
0.02 ns, in 73 % of the CPU). The high bitline of a read stays above 98.2 % of VDD at every corner
(``read_high_bitline``), so the kickback that the isolation keeps off the bitlines stays small. The offset deck's stand-ins for the
other seven amplifiers' sense enable and read-mux gates were sized again to these edges.

Two changes were tried and dropped. Taking ``wlen`` and ``rdstart`` straight from ``act_b`` and
``pre_n`` through three-input gates loaded ``act_b``, so ``act`` came 0.14 ns later and ``pre_b``
at 1.36 ns, the precharge led the wordline by only 0.08 ns, and the high bitline of a write sagged
to 55 % of VDD at ss. A clock input inverter of 0.6/1.2 um stopped the ramp half of the function
bench at ff with "timestep too small" at the bench buffer's node ``xclk.mid`` at 55 ns, where the
0.3/0.6 um inverter runs through, and the clock input stays at 0.3/0.6 um.

The write enable's pmos went to 0.18 um for standby leakage. At 3 um the high bitline of a write
sagged to 90.2 % of VDD at fs, because the drivers pulled later against the opening row, and at
4 um it holds 91.4 %.

Standby leakage by block
------------------------

The drawn core drew 9.267 nA a bit at ff, 1.32 V, 110 C on nominal devices, and four fixed-seed
mismatch samples of the same bench drew 9.89 to 10.08 nA a bit, because leakage is exponential in
the threshold and mismatch raises the average over the macro. The periphery outside the array was
cut from devices off the access path, and the access repairs above were held to add no standby
current. Each block was fed from its own zero-volt source in a copy of the leakage deck, kept
outside the project, on the extracted array with the schematic periphery.

.. list-table::
   :header-rows: 1

   * - Block
     - nA now
     - Drawn core, nA
     - First cut, nA
   * - cells (extracted array)
     - 808.9
     - 808.9
     - 811
   * - column mux (bitline leakage into the cells)
     - 466.4
     - 466.4
     - 467
   * - sense amplifiers
     - 307.3
     - 392.2
     - 392
   * - control
     - 395.1
     - 423.9
     - 364
   * - row decoder
     - 169.6
     - 148.5
     - 148
   * - write drivers
     - 101.2
     - 101.3
     - 38
   * - delay
     - 30.7
     - 31.2
     - 26
   * - macro, a bit
     - 8.903
     - 9.267
     - 8.78

The cuts in the control block are the WEN driver's pmos (3 um at 0.13 um, 28 nA, now 4 um at
0.18 um) and the latch outputs' pmos (0.15 to 0.18 um). In the sense amplifiers the NOR latch's pmos went to 0.25 um and its feedback
nmos to 0.3 um. The row decoder rose by the wider enable pull-up. Six fixed-seed mismatch samples
now draw 9.474 to 9.696 nA a bit (``signoff sim`` of leakage at ff, the row
``standby_leakage_mismatch``). The nominal figure is over the 8.5 nA a bit that the review of the
drawn core aimed at, because the largest cut had to be given back (Slow inverters and the function
bench at ff, below).

The extracted array alone drew 5.02 nA a bit (3.16 nA from its supply and 1.86 nA of bitline
leakage), which is what the row ``array_leakage_budget`` holds to 5.7 nA.

Standby leakage cut for the mismatch margin, given back
-------------------------------------------------------

With the access repairs the macro drew 8.903 nA a bit at ff, 1.32 V, 110 C on nominal devices, and
twenty fixed-seed mismatch samples drew 9.330 to 9.928 nA a bit (mean 9.588, sigma 0.170), so the
mean sat 2.4 sigma under the specification's 10 nA. The cut aimed at 8.0 nA a bit nominal. Every
block, gate and device of the periphery was fed from its own zero-volt source in a copy of the
leakage deck kept outside the project, in the bench's standby state (extracted array, schematic
periphery, nominal devices).

.. list-table::
   :header-rows: 1

   * - Block
     - Before, nA
     - With the cut, nA
   * - cells (extracted array)
     - 808.9
     - 808.9
   * - column mux (bitline leakage into the cells)
     - 466.4
     - 466.4
   * - control
     - 395.1
     - 285.6
   * - sense amplifiers
     - 307.3
     - 307.3
   * - row decoder
     - 169.6
     - 169.6
   * - write drivers
     - 101.2
     - 101.2
   * - delay
     - 30.7
     - 30.7
   * - macro, a bit
     - 8.903
     - 8.475

The last cut tried, 110 nA, is in the control block, from devices whose edge is not on the access
path:

- The slow stages of the 15 input latches and of the latch-enable stretch had 0.15/0.25 um nmos,
  which leak 6 nA each. They now take their delay from long pmos (0.28 um in the first stage of a
  pair, 0.35 um in the second) with minimum nmos, and match the former delay within 5 ps in both
  directions at ss, tt, ff, sf and fs from -20 to 110 C (one latch input, by hand). 88.7 nA.
- The address and data latches' output pmos went from 0.18 to 0.30 um, because their outputs
  settle in the setup time (14.2 nA). The CE, WE and A0 latches keep 0.18 um: ce_l starts act and
  wakes the header, and WE and A0 set the read selects (below).
- The two pull-ups of the latch-enable gate that only keep the latches closed after the edge are
  0.35 um long (6.7 nA).

With it, twenty fixed-seed samples (``signoff sim signoff/alpzet.toml leakage --corner ff --samples
20`` on commit 7805d0a) drew 8.822 to 9.431 nA a bit, mean 9.133, sigma 0.163, so the mean sat 5.3 sigma under
10 nA. The nominal figure misses the 8.0 nA aimed at by 121 nA, and the worst of twenty is
0.43 nA over the 9.0 nA that 8.0 would have given. The rest of the periphery's standby current is
in devices that switch first on the access path, among them the DOUT drivers (81 nA), the sense
amplifiers' set and reset buffers (87 nA) and tails (77 nA), the wordline header (43 nA), the
decoder's enable buffer (41 nA), the sense-enable buffer (20 nA) and the wordline enable gate
(17 nA).

On that circuit, access at 1.08 V moved by at most 0.4 ps at the five corners (2.184 ns at ss), the
split at sense enable by at most 0.6 mV, and the precharge stays off 0.213 ns ahead of the wordline
at ff. Both halves of the function bench read every bit right at ff and ss with gear integration. The written high
bitline is 0.07 to 0.35 points of VDD lower at every corner and crossing (92.07 % against 92.23 %
at fs, 91.75 % against 92.1 % at ff, 1.08 V, 110 C). Putting the data latches' outputs back at
0.18 um did not move it at ff, and its cause was not found.

These changes were tried and given back:

- Long pmos on both edges of the read-select path, and in the WE and A0 complements, made the read
  column's select fall 0.99 ns after CLK at ss instead of 0.43 ns. Access at ss rose from 2.184 to
  2.214 ns and the high read bitline fell to 96.8 % of VDD.
- The pull-up of ``wlen_p`` behind the wordline header (30 nA) delayed the wordline by 70 ps at ss,
  and the lowest read bitline rose to 73.5 % of VDD, a smaller split.
- One write-enable device shared by both sides of each write driver (16.7 nA) took the lowest write
  path at sf from -86.3 to -87.9 mV in the access bench.
- One ``wlen_p`` device shared by the 16 row pull-downs (16.8 nA) made every idle select device's
  leakage follow one device's threshold, and six mismatch samples spread from 8.51 to 8.93 nA a bit
  against 8.63 to 8.88 nA.
- A DOUT pull-up of 5.4/0.25 um instead of 4/0.18 um (20.7 nA) added 43 ps to access at ss.
- With all of the following, standby fell to 8.176 nA a bit and twenty samples to 8.525 to
  8.973 nA, and access, split and precharge order held at ss, tt and fs (the written high bitline
  0.07 to 0.2 points of VDD lower), but the function bench at ff (1.32 V, -20 C) read 136 of 520
  bits wrong: a 30/0.25 um wordline header in place of 13.2/0.13 um with the drivers' well on
  ``vwl`` (15.1 nA), the predecoders and row selects powered from ``vdec`` behind a 3/0.25 um header
  on ``header_b`` (27.2 nA), narrow long deselect pull-ups in the read selects with 0.30 um outputs
  on the WE and A0 latches (23.3 nA), and smaller feedback devices in the sense amplifiers' output
  latch (11.2 nA). Without the read selects the preset half read 77 bits wrong and the ramp half
  stopped with "timestep too small" at the clock's input buffer (``xclk.mid``, 304.6 ns). Without
  the output latch as well, 174 bits were wrong. The ramp half, run by hand on that netlist, read
  8 bits wrong with the header and well alone, 1 with ``vdec`` alone and none with the control
  changes alone. The larger header gate kicks ``vwl`` further above VDD as the header turns off
  (1.43 V at a 1.32 V supply in the preset half), which was not checked as the cause, and the cause
  with ``vdec`` was not found.

The function decks then moved to trapezoidal integration (Function bench integration, below), and
``signoff run signoff/alpzet.toml`` on the cut with those decks stopped the ramp half at ff at
335.5 ns with "timestep too small" at the clock's input buffer (``xclk.mid``), the stop that the
stacked slow inverters had met with gear (Slow inverters and the function bench at ff). Every other
row of that run was met. The cut was therefore given back, and the macro draws 8.903 nA a bit on
nominal devices and 9.330 to 9.928 nA a bit over the twenty samples, as before. The 8.0 nA aimed at
stays unmet after the attempts above, and the next attempt has to leave the clock buffer's stop
behind first.

Error model
-----------

The model bench picks the cell's six devices in the extracted netlist by their type and nets, so
Magic's X0 to X5 in any terminal order serve, and steps every one of the kit's mismatch terms that
ngspice can alter on its PSP instances (threshold, current factor, width and length), so no term is
left out. Two failures were met on the way. ngspice exits with 0 after an ``alter`` or a ``write``
that failed, so the bench reads its own log and fails on any error line, and each sweep starts from
``destroy all`` so that a failed one cannot leave an older plot behind. And the sensing half's first
offset, from threshold steps alone, was 5.4 mV at sf against about 10 mV in the sense rows. The
kit's length mismatch is a fixed 2 nm, as large on the 0.13 um input pair as its threshold term
(5.3 mV against 5.7 mV), and the offset now steps all four terms.

The model's first VMIN followed Lacord et al. (V_MIN extraction methodology, Eq. 8) with sigma
fitted against the supply like SNM, from the two fitting supplies alone, and gave 0.338 V at ss.
The line overstates SNM at low supply: the butterflies of the extracted cell at ss give 100.3, 88.5
and 79.1 mV at 0.50, 0.45 and 0.41 V, where the line gives 115, 105 and 96 mV. The bench now keeps
that figure as ``vmin_linear_v`` and refines it with butterflies and one-sigma steps at each new
estimate, drawing the lines through that point and 0.9 V.

The first refinement took each new step at the last estimate. It settled at ss, tt and ff within
four steps, but at sf the steps swung about VMIN (0.302, 0.181, 0.251, 0.189, 0.242, 0.195,
0.237 V) and had not settled after six, so the bench failed there. SNM at sf bends sharply below
0.3 V (82.4 mV at 0.302 V, 34.0 mV at 0.181 V), and the line from 0.9 V through a point on one side
of VMIN crosses Z = 5.61 well beyond it on the other. Each step after the first is now taken where
the lines through the last two steps cross, and the line through 0.9 V only decides whether the
estimate has settled. sf then settles in five steps with first-order sigma (0.302, 0.181, 0.228,
0.217, 0.215 V) and in two more with sampled sigma, at 0.219 V, and a synthetic lobe with a sharp
bend is one of the model's tests.

Direct 50-sample snm runs at ss gave a per-lobe sigma of 15 to 17 mV at 0.41 to 0.50 V, where the
model's one-sigma steps give 14.1 to 14.2 mV, which put the direct VMIN near 0.49 V. The gap is not
a second-order term. The kit's own draws of 150 seeds at 0.45 V (the snm bench's deck run by hand
with each instance's threshold, current factor, W and L printed) were reproduced sample by sample
by the model's one-sigma steps to 0.27 mV rms (correlation 0.9998), and those draws spread by 1.02
of the kit's sigma over all 24 terms and by 1.056 over the six thresholds. The direct runs' higher
sigma is that of their fixed seeds, as found before at 1.08 V. A plain sigma from the model's own
samples would add only sampling scatter (about 12 % at 32 samples), so the sampled stage uses each
sample's first-order prediction as a control variate and reports the nonlinear part alone, which
is under 1 % at ss and 3 to 6 % at sf near 0.22 V.

The planted pull-down fault (``tests/faults/bitcell_pulldown_long.patch``) moved the linear VMIN
at ss from 0.338 to 0.013 V. The 0.20 um pull-down loses read SNM at 1.08 V (183.2 to 146.1 mV at
fs, which fails ``read_snm``) but gains it at low supply, where the kit's longer nmos has the lower
threshold, so the fitted slope falls from 0.209 to 0.130 and the extrapolated line crosses
Z = 5.61 far lower. The fault was not run again with the refinement. VMIN from a fit is no guard
against such a fault, and ``read_snm`` is what catches it.

spicelib's RawRead (1.6.4) was tried in place of ``model/raw.py``. It failed 16 of the 25 raw-file
tests: it accepted too few points, an extra or a missing variable, NaN and infinite values,
complex data, a second plot and two vectors of one name, and raised other errors than the tests
expect on the truncated files. ``model/raw.py`` is kept and spicelib is not installed.

The sensing half steps the read cell's access and pull-down devices and the read-mux pair in its
own read of one column, and every device of the sense amplifier in the offset deck. Its nominal
split equals the sense bench's with no mismatch, and its offset follows the trim search within
0.6 to 5 % on single ±3 sigma steps. Its sensing Z is about 1.45 times that of the sense rows at tt
and sf (30-sample runs on the circuit before the access repairs: 20.2 against 13.9 at tt and 14.8
against 10.2 at sf), because the split also spreads with the timing of the wordline cut, the
isolation and SAE, which the devices it steps do not carry. Stepping the 16 devices of the delay
chain once each at sf gave 8.3 mV of split sigma, and the wordline cut path through the control
block and the row decoder is the likely rest. One column run costs about 8 s, so stepping those
paths device by device does not fit the bench's budget, and the model's sensing tail stays
optimistic by that factor. The sense rows on the transistors judge the sensing margin.

Slow inverters and the function bench at ff
--------------------------------------------

The 17 slow inverters of the latch inputs and the latch-enable stretch each leaked about 6 nA at
ff, 1.32 V, 110 C through their long nmos (0.15/0.25 um), because the kit's sg13_lv nmos leaks more
as its channel grows. Two 0.13 um nmos in series in place of each took the macro to 8.519 nA a bit
and the six mismatch samples to 9.017 to 9.279 nA. With them, both halves of the function bench at
ff stopped with "timestep too small" at the clock's input buffer (``xclk.mid``, 174.7 and 284.6 ns),
each about 0.3 ns before a falling clock edge in a write cycle, where the same decks ran through at
the other four corners. A 1 ns maximum step stopped the preset half at 84.3 ns (``xctrl.clk_b``), a
lower device of each stack tied on stopped the ramp half at 164.7 ns (``xctrl.clk_b``), and a larger
``gmin`` stopped both halves where they had stopped before. A 0.25 ns maximum step and the default
truncation error tolerance of 7 each ran through the first 300 ns, but cost 3 % and about 9 % more
iterations at ss, which CI's CPU budget does not have. The single long nmos is back, and with it
the function bench ran through at all five corners with every bit right (720 to 808 s of CPU a
half, the decks run by hand on the netlists of ``signoff sim``). The stop at the clock's input buffer
is the one met before (Function bench over the CPU budget), and its cause is still not known.

Read-then-write figure under signoff's unit check
-------------------------------------------------

With the sharper cut, the highest ``wlen`` between a read's sense enable and the next edge fell to
3.09 mV at fs, and signoff took the row ``read_then_write_no_wordline`` as not measured, because a
figure at 3 % of its 100 mV bound looked to it like one printed without its unit prefix. The
function bench prints the figure in millivolts from ``1e3`` times the measured volts, so the bench
lists it in ``as_printed``, and the row is judged again (3.1 to 6.4 mV over the five corners in the
CI run of 47642e0).

DOUT hold in the controller's SDC
---------------------------------

The controller's first SDC gave DOUT a minimum input delay of 1.0 ns, taken under the fastest
access in CI (1.395 ns at ff, 1.08 V). Access is timed where DOUT crosses half the supply at 1.08 V,
but a register that samples DOUT sees it change as soon as it leaves its rail, and that happens
earliest at the fast corner's own 1.32 V and -20 C. There the access bench, which now prints the
earliest change as ``dout_hold_ns``, gave 0.844 ns against 0.939 ns of access (``signoff sim
signoff/alpzet.toml access --corner ff --at vdd=1.32 --at temp=-20`` on commit 9ec4048), so the
1.0 ns in the SDC would have let the flow pass a hold path that the macro breaks. The datasheet now
gives DOUT held 0.7 ns after CLK, and both the SDC and the Verilog model's ``DOUT_CHANGE_NS`` use
that figure.

Sense bench operating point and offset search
---------------------------------------------

A sense run at sf took 17.7 s of CPU (``signoff sim signoff/alpzet.toml sense --corner sf
--samples 30 -j 3`` on commit 5632bdb, 530.5 s for the 30 runs beside other work), and most of it
was not the column's read. The column deck spent about a third of its time in gmin stepping after
Newton from zero gave up, and the offset deck ran seven transients of 8.25 ns, each from its own
stepped operating point. Three changes were made, none to the circuits or the stimulus.

- Each sense deck includes its idle levels (``benches/sense_column_idle.inc`` and
  ``benches/sense_offset_idle.inc``), a ``.nodeset`` for every node at 0, VDD or a share of VDD,
  written by ``benches/idle.py`` from the deck's own operating point at tt without mismatch. On the
  first mismatch sample of each corner the column's operating point then took 12 to 15 Newton
  iterations instead of 250 to 280, and every node landed within 0.1 mV of the stepped solution,
  since ``.ic`` still sets the cells and latches.
  ``benches/sense.py`` reads the operating point that ngspice prints ahead of every transient and
  fails the run when a node idle at a rail is more than 20 % of VDD from it, as a latch left
  metastable would be. A node of the file that the circuit lacks, or an operating point that fell
  back to stepping, is printed as a note, because either costs time only.
- The offset search reads the latch's differential (qb - qa) at 15 probe times from 0.1 to 0.8 ns
  after SAE in every run. It interpolates the balance point from the two runs nearest it, at the
  latest probe where both are within 10 % of VDD, and places the next input 0.03 mV past that
  estimate. It ends when two runs that decide apart lie within 0.1 mV, and takes the offset between
  them. Each run is 3.5 ns long, with trapezoidal integration. Over the 150 samples of the five
  corners the search took 4 to 7 runs, 5.1 on average, and ended within 0.1 mV, against seven runs
  and about 1 mV before.
- The column deck stops once SAE has passed 60 % of VDD instead of 90 %, and runs at a truncation
  error tolerance (``trtol``) of 12 instead of 7, which takes about 15 % fewer iterations.

The old decks (commit 5632bdb) and the new (commit 990e488) were run by hand side by side on the
same three mismatch samples at sf, each set one ngspice at a time, three times over, on a machine
that other work kept at a load of 8 to 11 on 8 cores. The old set took 152.5 s of CPU and the new
81.9 s (``/usr/bin/time``), a ratio of 0.54 (0.52, 0.54 and 0.55 in the three pairs). The column
deck took 0.59 of its former CPU and the offset deck 0.42. Through ``signoff sim`` with 30 samples
three at a time, a run took 9.5 s at sf against 17.7 s, and 9.6 s at tt against 17.0 s. Half of
the old CPU was not reached: expanding the column deck's subcircuits costs about 2.5 s of every run,
because each kit device carries its own model cards, and the column's read takes about 5 s more.

The figures below are from ``signoff sim signoff/alpzet.toml sense --corner X --samples 30 -j 3``
on commit 990e488 (new) and on 5632bdb (old, at sf and tt), with the extracted cell and the
schematic periphery. The old figures at sf and tt equal those of the CI run of 5f1057e to the
precision printed in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split 0, split 1 (mV)
     - SAE (ns)
     - Offset mean, sigma (mV)
     - Sense rows' sigma/mean, 0 and 1
   * - tt, old
     - 317.1, 319.3
     - 2.5945
     - -1.11, 7.02
     - 0.0681, 0.0941
   * - tt, new
     - 318.3, 320.4
     - 2.5957
     - -1.12, 7.02
     - 0.0679, 0.0931
   * - sf, old
     - 257.8, 260.3
     - 2.8409
     - -1.07, 6.87
     - 0.0878, 0.1187
   * - sf, new
     - 257.8, 260.3
     - 2.8425
     - -1.08, 6.85
     - 0.0887, 0.1194
   * - ss, new
     - 275.1, 277.3
     - 3.1914
     - -0.91, 6.93
     - 0.0760, 0.1059
   * - ff, new
     - 357.9, 360.0
     - 2.2695
     - -1.57, 7.32
     - 0.0604, 0.0846
   * - fs, new
     - 304.2, 305.5
     - 2.8853
     - -1.11, 7.07
     - 0.0701, 0.0931

Sample by sample at sf, the split moved by 0.0 mV on average (0.95 mV rms, at most 2.2 mV), SAE by
1.6 ps later, and the offset by 0.0 mV (0.28 mV rms, the old search's quantisation). At tt the split
rose by 1.16 mV on average (0.36 %, 1.0 mV rms) and SAE by 1.2 ps, both from the truncation
tolerance. Against the CI run the new split means differ by 1.2 mV at most (tt), and the sense Z of
each corner by about 1.3 % at most (reading a 1 at tt and fs, 10.74 against 10.6), all well inside
the 30 samples' own scatter.

The model bench at sf (``signoff sim signoff/alpzet.toml model --corner sf``, 5632bdb against
990e488) builds its sensing decks from the same files. Its split went from 260.117 to 260.997 mV
with the truncation tolerance, the split's sigma from 16.66 to 16.73 mV, the offset sigma from
4.298 to 4.355 mV and the noise estimate from 0.264 to 0.256 mV with the offset deck's change from
Gear to trapezoidal integration, and its sensing Z from 15.11 to 15.10. Its sensing half took
30.4 and 34.2 s of CPU in two runs, against 49.7 s.

The offset is read from sa minus sab where SAE crosses half supply, and that reading moves by about
0.1 mV with a run's time steps: at one sample at fs the same input read 0.13 mV apart in runs of
3.5 and 8.25 ns. On three samples at each corner the new search agreed with a 14-step bisection of
8.25 ns runs at the same integration within 0.03 mV on 14 samples and 0.17 mV on that one. A row that needs the offset to
0.12 mV has to take this into account.

Offset search past its bracket
------------------------------

The first interpolated search bisected the bracket whenever an estimate drawn with a run far from
the balance point fell outside it, and took up to eight runs at tt and ff. The early probes that
such a pair is limited to carry the latch's kickback, which pulls the estimate by tenths of a
millivolt.
An estimate past a run now moves 0.03 mV inside the bracket next to that run, and the search took
4.7 runs on average on the same 15 samples.

Control language in the offset search
-------------------------------------

``!=`` is no comparison in ngspice's control language, so the loop that picks the second run
nearest the estimate never matched, every step fell back to doubling and bisection, and three
samples at sf took nine runs each; ``ne`` is used. A vector first made by ``let`` after a transient
belongs to that transient's plot and goes with ``destroy all``, so the search makes its records
before the first run. There is no ``sgn`` function.

Idle levels on part of the nodes
--------------------------------

Nodesets on the 565 nodes of the column deck that idle at a rail still took 36 to 46 Newton
iterations, at about 50 ms each, and nodesets on the top-level nodes alone left the operating
point to gmin stepping at all four corners tried. Every node is listed now.

Looser integration of the sense decks
-------------------------------------

On two samples at each corner, a truncation error tolerance of 14 in the column deck (the same
steps as a relative tolerance of 2e-4) took 20 % fewer iterations than 7 but made SAE 4 ps late on
average, and 20 made it 8 ps late. 12 is used. In the offset deck a tolerance of 12 saved 6 % of
the CPU and moved the offset up to 0.28 mV from the bisection, so the offset deck keeps 7.

Function bench integration
--------------------------

Each half of the function bench spends 86 % of its time evaluating the PSP devices, at 4.6 to 5.5
Newton iterations a time point, so only fewer time points or fewer iterations help. The circuit's
own activity sets the time points: within each cycle about 55 accepted points fall in the 3 ns
after the inputs change and CLK rises, and about 50 in the 4 ns after CLK falls, where precharge,
the opening latches and the inputs inverted after their hold window ripple through the decoder.
Each 0.1 ns input or clock edge restarts the step at 10 ps, but smooth edges had already left the
iteration count as it was. The first 110 ns of the ramp half at ss (writes only, 7,081
iterations with the deck of commit 5632bdb) were used to sort the levers, each run by hand on the
netlists of ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Setting on top of the deck
     - Iterations, first 110 ns at ss
     - Whole halves
   * - ``itl4=40``, ``bypass=1``, ``maxord=3``
     - 7,081 each, no change
     -
   * - a 1 ns maximum step
     - 7,006
     -
   * - ``chgtol=2e-14``
     - 6,320
     -
   * - ``reltol=2e-3``
     - 5,877
     - both halves at ss with every bit right, 38,064 and 38,490 iterations
   * - inputs changing only at the start of their setup window
     - 5,755
     - not run: it drops the hold-time check of every access
   * - ``method=trap``
     - 5,794
     - all ten halves with every bit right (below)
   * - ``method=trap chgtol=2e-14``
     - 5,263
     - both halves at ss right, 33,040 and 33,572 iterations; the preset half at ff stopped at 505 ns
       with a timestep too small at ``xclk.mid``
   * - ``method=trap reltol=1.5e-3``
     - 6,059
     -
   * - ``method=trap reltol=2e-3``
     - stopped at 41.1 ns at ``xctrl.clk_b``
     -
   * - ``reltol=2e-3 chgtol=2e-14``
     - stopped at 51.2 ns at ``xclk.mid``
     -

The stop of the trapezoidal run at 41.1 ns can be had in a minute, and it does not depend on the
step: the step fell to 6e-22 s at the same time with KLU or the sparse solver, with ``itl4`` at 50,
with ``gmin`` at 1e-15, ``abstol`` at 1e-8 and ``vntol`` at 1e-3 (which moved the node named to
``clk``). Its cause is still not known. Trapezoidal integration alone is used. Run side by side at
ss on one machine (commit 5632bdb's netlists, one thread each, four runs at once), the old ramp
half took 754.0 s of CPU and 45,427 iterations and the new one 610.1 s and 36,927 (0.81), and the
preset half 765.1 s and 46,078 against 601.9 s and 36,697 (0.79), so the pair takes 0.80 of its
old CPU, short of the 0.75 aimed at. Every bit was right in both. ``wl_to_data_ns`` moved from
0.809 to 0.774 ns, and ``wlen_after_read_mv`` from 3.86 to 9.83 mV, where the preset half's first
21 ns with a 5 ps maximum step gave 6.00 mV with either method. The trapezoidal rule rings on
``wlen`` just after sense enable, so the row that holds this peak under 100 mV is read about 4 mV
pessimistic.
