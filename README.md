# alpzet

alpzet is a 256-bit single-port synchronous 6T SRAM hard macro for the register files and small
caches of a processor, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 110 C).
It holds 32 words of 8 bits on 16 rows and 16 columns, and one rising clock edge starts one read or
one write at 100 MHz. The bit cell and the 16 x 16 array are drawn by klayout.db scripts under the
kit's ordinary logic rules and signed off for DRC, LVS and extraction. The periphery is hand-written
transistor netlists, and the whole macro is simulated in ngspice with the extracted cell and array.

```
            CLK CE WE ADDR[4:0] DIN[7:0]
                      |
            +---------v----------+   a1..a4, wlen   +-------------+   wl0..wl15
            | alpzet_ctrl        |----------------->| alpzet_rowdec|-----------+
            | input latches,     |                  +-------------+           |
            | clock, precharge,  |   rdstart  +--------------+                 v
            | wordline and write |----------->| alpzet_delay |   +---------------------------+
            | enables            |<-----------|  sae         |   | alpzet_array              |
            +--------------------+  isolate_b +------+-------+   | 16 x 16 alpzet_bitcell    |
              |                     cut              |
              | pre_b, rsel, wsel, wen, d0..d7       |           +---------------------------+
              v                                      |             bl/blb 2b and 2b+1, b = 0..7
            +------------------------------------+   |                    |
            | per bit b (x8):                    |<--+--------------------+
            |  alpzet_colmux  precharge, 2:1 mux |
            |  alpzet_wdrv    write driver       |
            |  alpzet_sense   StrongARM + latch  |----> DOUT[b]
            +------------------------------------+
```

## Results

Every figure below comes from the CI run of 2026-12-26 (`.ci/run` on a clean clone of d955501 with
an empty HOME, which ran `signoff run` on both configurations; its `spec/table.md` and
`values.csv`). The bit cell and the array are
the extracted layouts (capacitance only) in every bench, and the periphery blocks (row decoder,
column mux, write driver, sense amplifier, delay and control) are their schematics. signoff marks a row "met on the schematic" when any block of its
bench is a schematic. Both verdicts were SIGNOFF OPEN, open only on the rows of signoff/pending.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| read_snm | at least 150 mV | 183.2 mV | fs, 1.08 V, 110 C | extracted cell | met |
| read_snm_z (smaller lobe, 50 samples) | sigma/mean at most 0.1694 | 0.0444 | ff, 1.08 V | extracted cell | met |
| read_snm_z_q0, q1 (project rows, 50 samples) | sigma/mean at most 0.1694 | 0.0695, 0.0834 | fs, 1.08 V | extracted cell | met |
| write_margin | at least 250 mV | 275.0 mV | sf, 1.08 V, -20 C | extracted cell, schematic driver and mux | met |
| write_margin_crossings (project row) | at least 250 mV | 280.4 mV | ss, 1.08 V, -20 C | as write_margin | met |
| write_margin_z_q0, q1 (project rows, 50 samples) | sigma/mean at most 0.1694 | 0.0695, 0.0814 | sf, 1.08 V | as write_margin | met |
| sense_margin_z0, z1 (30 samples) | sigma/mean at most 0.1694 | 0.0977, 0.0816 | sf, 1.08 V | extracted cells, schematic periphery | met |
| access | at most 4 ns | 2.958 ns | ss, 1.08 V, 110 C | extracted array, schematic periphery | met |
| access_stretch | at most 2.5 ns | 2.958 ns | ss, 1.08 V, 110 C | as access | missed (stretch) |
| read_high_bitline (project row) | at least 90 % of VDD | 98.8 % | fs, 1.08 V | as access | met |
| read_low_bitline (project row) | at least 50 % of VDD | 51.6 % | fs, 1.08 V | as access | met |
| write_high_bitline (project row) | at least 90 % of VDD | 91.8 % | fs, 1.08 V | as access | met |
| write_path_low (project row) | at least -100 mV | -56.1 mV | sf, 1.08 V | as access | met |
| standby_leakage | at most 10 nA a bit | 9.267 nA a bit | ff, 1.32 V, 110 C | as access | met |
| power | at most 0.5 mW | 0.1885 mW | tt, 1.2 V | as access | met |
| function_typical, function | 0 of 512 bits wrong | 0 at every corner | all five corners | as access | met |
| write_close_before_data (project row) | at least 0 ns | 0.316 ns | ff, 1.32 V, -20 C | as access | met |
| read_then_write_no_wordline (project row) | at most 100 mV | 5.3 mV | fs, 1.08 V, 110 C | as access | met |
| alpzet_core: read_snm | at least 150 mV | 183.2 mV | fs, 1.08 V, 110 C | extracted cell | met |
| alpzet_core: array_leakage, array_leakage_budget (project row, at most 5.7) | at most 10 nA a bit | 5.019 nA a bit | ff, 1.32 V, 110 C | extracted array | met |
| alpzet_core: drc, lvs, pex | zero errors, match | 0 errors, both cells match | | both layouts | passed |
| LU.b and wide-line spacing (`make rules`) | 20 um, 0 violations | 1.397 um, 0 violations | | both layouts | met, see below |
| model_snm_agreement, model_vmin_stretch | | not measured | | | the error model is not built yet |
| bist_bench and the eight other bist rows | | not measured | | | the self-test controller is not built yet |

The four rule rows of signoff/alpzet_core.toml stand in signoff/pending with a reason that starts
with "tool:". signoff voids a command bench that never reads the netlist it writes, and
layout/rules.py measures the drawn GDS, which no netlist describes. `make rules`, which runs
layout/rules.py with `--check` on both GDS files as part of `make test`, stands in and fails CI on
any violation. No line of the drawn core is wide enough for the wide-line rules, so their worst
margin is the Metal1 rule itself (0.220 um).

Figures at each corner from the same CI run (access bench at 1.08 V, function bench at each
corner's own supply; the sense split is the mean of 30 mismatch samples of the sense bench's first
read after an idle):

| Corner | access (ns) | wordline to SAE (ns) | split at SAE, access bench (mV) | split, sense bench (mV) | lowest read bitline (%) | written high bitline (%) | function bits wrong | function halves ramp, preset, wall (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.374 | 0.392 | 295.7 | 278.3 | 55.7 | 93.0 | 0 | 17.2, 17.6 |
| ss | 2.958 | 0.511 | 290.6 | 240.7 | 59.3 | 93.2 | 0 | 15.7, 16.0 |
| ff | 1.879 | 0.304 | 297.2 | 314.9 | 56.8 | 93.1 | 0 | 15.9, 16.3 |
| sf | 2.423 | 0.358 | 254.5 | 209.6 | 63.2 | 94.1 | 0 | 16.1, 15.9 |
| fs | 2.362 | 0.440 | 325.9 | 275.6 | 51.6 | 91.8 | 0 | 15.1, 16.1 |

The sense bench's first read after an idle splits 6 to 18 % less than the access bench's read,
which follows other accesses, at tt, ss, sf and fs, and 6 % more at ff. The sense rows are judged
on the sense bench (design notes, Sense bench split below the access bench). The offset
sigma of the sense amplifier through the column mux was 9.5 to 10.4 mV over the five corners.

## Crossings

`make crossings` ran the short benches once, with no mismatch, at the crossings of the
specification's ranges, on the extracted cell and array (2026-12-25, commit c82f684 for the access
bench at ss_cold, ff_hot_low, ss_bcs and ff_wcs, 55858ab for the rest, whose circuits are the same).

| Corner | read SNM (mV) | write margin (mV) | sense split (mV) | access (ns) | lowest read bitline (%) | written high bitline (%) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -20 C (ss_cold) | 266.7 | 280.4 | 185.0 | 3.061 | 50.8 | 93.7 |
| ff, 1.08 V, 110 C (ff_hot_low) | 177.9 | 442.4 | 257.2 | 1.905 | 62.3 | 92.6 |
| ss devices, bcs passives, 1.08 V, 110 C (ss_bcs) | 238.1 | 344.1 | 224.4 | 2.947 | 59.3 | 93.2 |
| ff devices, wcs passives, 1.32 V, -20 C (ff_wcs) | 220.3 | 383.0 | 291.4 | 1.885 | 56.8 | 93.1 |

Standby leakage is specified at ff, 1.32 V, 110 C only. With wcs passives at those conditions it
is 9.267 nA a bit, the same as with the bcs passives of the locked corner. Every locked row holds at
the crossings, and the project row read_low_bitline holds by 0.8 % of VDD at ss, -20 C. The stretch
access row is missed at ss_cold and ss_bcs as at ss.

## Layout

![bit cell](doc/alpzet_bitcell.png)

![array](doc/alpzet_array.png)

The bit cell is drawn by layout/bitcell.py with klayout.db under the kit's ordinary logic rules,
with no SRAM marker and no relaxed rule, and the array by layout/array.py, which places 16 by 16
mirrored cells and labels the bitlines, wordlines and supplies on its edges. A cell and its
mirrored neighbours share bitline contacts, supply rails and ties. Each cell carries a share of a
substrate tie at two of its corners and a well tie abutted to each pull-up's source, so the cell
alone is LVS-clean with its wells tied inside, and no N+ area lies farther than 1.4 um from a
substrate tie (LU.b allows 20 um). A Metal4 strap joins the cell's two vss rails and a Metal3 bus
under row 0 joins the columns' vdd lines.

| Figure | Value | Source |
|---|---|---|
| cell pitch | 3.63 x 1.28 um, 4.65 um2 | layout/bitcell.py |
| cell bounding box (lvs figure alpzet_bitcell.area_um2) | 4.12 x 2.20 um, 9.064 um2 | CI run below |
| array (lvs figure alpzet_array.area_um2) | 58.57 x 21.64 um, 1267.5 um2 | CI run below |
| area a bit | 4.95 um2 from the array, 4.65 um2 at the cell pitch | |
| extracted wiring | 3.49 fF in the cell, 684 fF in the array | pex of signoff/alpzet_core.toml |

The cell's bounding box is larger than its pitch because the shared edge shapes (half contacts,
pads and well) overhang it. The pitch is over the 4 um2 aimed at: each cell has two NMOS to PMOS
gaps of 0.64 um set by the NWell rules, and an edge strip of 0.54 um between mirrored columns holds
the substrate tie and the wordline contact. The kit's own SRAM cell is 2.81 x 1.07 um with its SRAM
marker and relaxed rules.

## Run times

CI, `.ci/run` on a clean clone with an empty HOME, passed (exit 0) four
times with SIGNOFF OPEN on both configurations, open only on the rows of signoff/pending. Its test
command is `make test`: generator check, 155 Python tests, `make rules` and both `signoff run` at
the same time. The shell's `times` gave the CPU of everything the test command ran. Nothing else ran beside the
last three; one ngspice run of a test case shared the machine for the first 8 minutes of the first.

| Commit | Date | Wall on 8 cores | CPU (user + system) |
|---|---|---|---|
| 5277eb7 | 2026-12-25 | 1,581 s | 187.3 min |
| f7bab70 | 2026-12-26 | 1,514 s | 189.3 min |
| 92e158a | 2026-12-26 | 1,615 s | 200.1 min |
| d955501 | 2026-12-26 | 1,501 s | 190.3 min |

CI must stay under 200 CPU-min. The runs of f7bab70 and 92e158a simulated the same circuits and
gave the same figures to every digit, so the 5.7 % between them is the machine's own spread. In
d955501 the function halves take 8.6 % fewer iterations (design notes, Function bench over the CPU
budget), and its run used 190.3 CPU-min, so the margin under 200 is about the size of that spread.
Spread over 2 cores, 200 CPU-min is about 100 min, inside CI's 120 (an estimate, not a run on 2
cores). The CPU of each configuration alone was not measured.

| Bench | Runs in CI | CPU a run | How the run was timed |
|---|---|---|---|
| function | 5 corners, two halves each | 720 to 813 s a half | by hand on the netlists of the CI run of 92e158a with the decks of d955501, six to ten runs at once |
| sense | 150 samples | 17.4 s | `signoff sim` at sf, 3 samples one at a time, machine otherwise idle, with its extraction of the cell |
| access | 5 | 152 s | `signoff sim` at tt |
| power | 1 | 132 s | `signoff sim` at tt |
| leakage | 1 | 40 s | `signoff sim` at ff, 1.32 V, 110 C |
| write | 109 | 1.3 s | by hand, one run at tt |
| snm | 155, and 5 in the analog configuration | 1.3 s | `signoff sim` at tt |

The function bench is about two thirds of the whole. Its two halves, 660 ns and 670 ns of the
whole macro (2,567 devices) with the extracted array, solve with KLU and a 0.5 ns maximum step,
with a point of the supply ramp every 0.25 ns and a truncation error tolerance of 10 (design notes,
Function bench over the CPU budget). In the CI run of d955501 each half took 15.1 to 17.6 min of
wall time, ten halves at once beside the other benches, and the bench's `minutes` is 90. `make slice` ran the first 110 ns of the ramp half at ss
on the schematic array in 105.8 s of CPU on one thread (commit 5277eb7, machine otherwise idle),
which projects 10.6 min for the half. The analog configuration ran in under a minute, with drc
13 s, lvs 4 s and pex 4 s.

## Design

The cell's read ratio is set by the gate length of its access device and its write ratio by the
gate length of its pull-up, at fixed widths, following the cell sizing by gate length of Lacord et
al. (V_MIN extraction methodology, Layout definition, Table 3). The access device sits at minimum
width, so length is the knob that is left, and it is kept at 0.15 um because the kit's sg13_lv nmos
leaks more as its channel grows (see the design notes). The sense amplifier and the sense-enable
delay are sized to at least the cell's Z-score of 5.9. The StrongARM input pair sets an offset
sigma of 9.5 to 10.4 mV over the five corners (30 samples each, measured through the column mux),
and the delay chain is trimmed by the gate length of each stage. Its first stage cuts the wordline,
so a read swings its bitline by less than half the supply, and its second opens the read mux and
fires sense enable, which gives a split of 210 to 315 mV on the first read after an idle. With the
cells' mismatch in the split as well, the sense rows' worst sigma/mean is 0.0977 at sf, a Z of 10.2.
These figures are from the CI run named under Results, with the extracted cells.

| Block | File | Content |
|---|---|---|
| alpzet_bitcell | spice/alpzet_bitcell.sp | 6T cell, pull-down 0.50/0.13, access 0.15/0.15, pull-up 0.15/0.20 um; drawn by layout/bitcell.py |
| alpzet_array | spice/alpzet_array.sp | 16 x 16 cells, typed out by spice/make_array.py; drawn by layout/array.py, whose extraction brings the wire |
| alpzet_rowdec | spice/alpzet_rowdec.sp | NAND2 predecode, NOR2 row select, wlen gate, wordline drivers behind a shared header |
| alpzet_colmux | spice/alpzet_colmux.sp | precharge and equalise of both columns and the sense nodes, PMOS read mux, NMOS write mux, cross-coupled PMOS keeper on each pair |
| alpzet_wdrv | spice/alpzet_wdrv.sp | NMOS pull-downs gated by WEN and data, WD and WDB precharged while WEN is low, cross-coupled PMOS hold |
| alpzet_sense | spice/alpzet_sense.sp | StrongARM latch, isolating inverters, NOR latch, DOUT driver |
| alpzet_delay | spice/alpzet_delay.sp | two-stage chain from the read start: the first stage cuts the wordline, the second opens the read mux (isolate_b) and fires SAE through a buffer for eight amplifiers |
| alpzet_ctrl | spice/alpzet_ctrl.sp | clock buffer, 15 input latches, precharge, wordline, write and read enables, column selects, wordline-driver header from the latched CE |
| alpzet | spice/alpzet.sp | top level, 2,567 devices |

The datasheet (doc/datasheet.rst) gives the ports, the cycle and the timing. The design review
table is in doc/design_review.rst and the failures met while designing in doc/design_notes.rst.

## Running

`make` regenerates the array netlist and the bench stimulus, draws the cell and the array, runs
every bench once at the typical corner through `signoff sim`, side by side, and prints its
figures. `make test` is what CI runs: it checks that the committed array netlist and stimulus
equal their generators' output, runs the Python tests (`pytest`), checks the drawn core against
LU.b and the wide-line spacing rules (`make rules`), and runs `signoff run` whole on both
configurations at the same time. `make layout` writes build/gds/alpzet_bitcell.gds and
build/gds/alpzet_array.gds, and `make plots` draws the two pictures in doc/ from them.
`make crossings` runs the short benches once at the crossing corners of crossings/alpzet_crossings.toml.
`make slice` times the first ten clock cycles of the function bench's ramp half at ss on one thread.

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python module,
Magic and Netgen, Python 3 with numpy, scipy and pytest, and `signoff`, the machine's sign-off
command, which judges every row of signoff/alpzet.limits.toml and signoff/alpzet_core.limits.toml
over the corners and mismatch samples and signs off the drawn cells' DRC, LVS and extraction. The
last line of its output is its verdict, and only SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN, and CI prints that list.
