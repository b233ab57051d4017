# alpzet

alpzet is a 256-bit single-port synchronous 6T SRAM hard macro for the register files and small
caches of a processor, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 110 C).
It holds 32 words of 8 bits on 16 rows and 16 columns, and one rising clock edge starts one read or
one write at 100 MHz. This first cut is the whole macro as hand-written transistor netlists,
simulated in ngspice on the schematic with estimated wire loads. The array is not drawn yet.

```
            CLK CE WE ADDR[4:0] DIN[7:0]
                      |
            +---------v----------+   a1..a4, wlen   +-------------+   wl0..wl15
            | alpzet_ctrl        |----------------->| alpzet_rowdec|-----------+
            | input latches,     |                  +-------------+           |
            | clock, precharge,  |   rdstart  +--------------+                 v
            | wordline and write |----------->| alpzet_delay |   +---------------------------+
            | enables            |<-----------|  sae         |   | alpzet_array              |
            +--------------------+    sae     +------+-------+   | 16 x 16 alpzet_bitcell    |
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

Every figure below comes from one run, `signoff run signoff/alpzet.toml` on 2026-12-25 (build
`build/signoff/alpzet/spec/table.md` and `values.csv` of that run), on the schematic: the
hand-written transistor netlists with estimated wire loads, no layout extracted. Its verdict was
SIGNOFF FAIL only because `signoff/pending` still held a row for the stretch row
`model_vmin_stretch`, which gates nothing and so can hold no pending row; that row is gone since.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| read_snm | at least 150 mV | 183.2 mV | fs, 1.08 V, 110 C | met |
| read_snm_z (smaller lobe, 50 samples) | sigma/mean at most 0.1694 | 0.0422 | ff, 1.08 V | met |
| read_snm_z_q0 (project row, 50 samples) | sigma/mean at most 0.1694 | 0.0851 | fs, 1.08 V | met |
| read_snm_z_q1 (project row, 50 samples) | sigma/mean at most 0.1694 | 0.0719 | fs, 1.08 V | met |
| write_margin | at least 250 mV | 287.3 mV | sf, 1.08 V, -20 C | met |
| sense_margin_z0 (30 samples) | sigma/mean at most 0.1694 | 0.1044 | sf, 1.08 V | met |
| sense_margin_z1 (30 samples) | sigma/mean at most 0.1694 | 0.0977 | sf, 1.08 V | met |
| access | at most 4 ns | 2.195 ns | ss, 1.08 V, 110 C | met |
| access_stretch | at most 2.5 ns | 2.195 ns | ss, 1.08 V, 110 C | met (stretch) |
| standby_leakage | at most 10 nA a bit | 8.78 nA a bit | ff, 1.32 V, 110 C | met |
| power | at most 0.5 mW | 0.181 mW | tt, 1.2 V | met |
| function_typical | 0 of 512 bits wrong | 0 | tt, 1.2 V | met |
| function | 0 of 512 bits wrong | 0 at every corner | all five corners | met |
| write_close_before_data (project row) | at least 0 ns | 0.188 ns | ff, 1.32 V, -20 C | met |
| read_then_write_no_wordline (project row) | at most 100 mV | 21.8 mV | ss, 1.08 V, 110 C | met |
| model_snm_agreement, model_vmin_stretch | | not measured | | the error model is not built yet |
| bist_bench and the eight other bist rows | | not measured | | the self-test controller is not built yet |

The row `write_margin_crossings` (project row, at least 250 mV at ss and ff, -20 C and 110 C,
1.08 V) was added after that run. In the CI run of the same day (Run times) it gave 288.3 mV at
ss, -20 C and 458.4 mV at ff, 110 C, both on the schematic; its other two points repeat the locked
ss and ff corners.

Figures at each corner from the signoff run above (the access bench at 1.08 V, the function bench at each
corner's own supply):

| Corner | access (ns) | wordline enable to SAE (ns) | bitline split at SAE (mV) | read SNM (mV) | write margin (mV) | function bits wrong | function run, wall (min) |
|---|---|---|---|---|---|---|---|
| tt | 1.748 | 0.173 | 225.1 | 232.5 | 367.5 | 0 | 32.5 |
| ss | 2.195 | 0.223 | 211.1 | 238.1 | 351.7 | 0 | 29.3 |
| ff | 1.393 | 0.134 | 231.7 | 220.3 | 397.4 | 0 | 34.9 |
| sf | 1.754 | 0.165 | 192.9 | 264.0 | 287.3 | 0 | 32.4 |
| fs | 1.769 | 0.185 | 253.8 | 183.2 | 463.8 | 0 | 31.1 |

## Run times

The function bench simulates 1,310 ns of the whole macro (2,483 devices). `make slice` runs its
first 110 ns (ten clock edges) at ss on one ngspice thread: 172.8 s of CPU,
which projects to 34.3 min for the whole bench at ss (run on 2026-12-25 while the signoff run above
loaded all eight cores). The bench's `minutes` is 69, twice that projection rounded up. Only ss was
projected; that projection is under 50 min and every corner took at most 34.9 min in the runs below,
so the function bench stays one deck. In the signoff run above the five
function corners took 29.3 to 34.9 min of wall time each, run side by side, and the whole run took
48.5 min on 8 cores, with three more single-thread simulations of this project running beside it.

CI, `.ci/run` on a clean clone with an empty HOME on 2026-12-25, passed with SIGNOFF OPEN and
`function_typical` met at tt. Its test command (`make test`: generator check, 93 Python tests and
the whole `signoff run`) took 2,884 s, 48.1 min, on 8 cores, with `make` (one single-thread
simulation at a time) running beside it; its five function corners took 28.9 to 34.7 min each.

## Design

The cell's read ratio is set by the gate length of its access device and its write ratio by the
gate length of its pull-up, at fixed widths, following the cell sizing by gate length of Lacord et
al. (V_MIN extraction methodology, Layout definition, Table 3). The access device sits at minimum
width, so length is the knob that is left, and it is kept at 0.15 um because the kit's sg13_lv nmos
leaks more as its channel grows (see the design notes). The sense amplifier and the sense-enable
delay are sized to at least the cell's Z-score of 5.9: the StrongARM input pair sets an offset
sigma of 7.9 to 10.2 mV over the five corners (30 samples each), and the delay chain is trimmed by
its gate length to a bitline split at sense enable of 193 to 254 mV (access bench, 1.08 V). With
the cells' mismatch in the split as well, the sense rows' worst sigma/mean is 0.104 at sf, a Z of
9.6. These figures are from the signoff run named under Results, on the schematic.

| Block | File | Content |
|---|---|---|
| alpzet_bitcell | spice/alpzet_bitcell.sp | 6T cell, pull-down 0.50/0.13, access 0.15/0.15, pull-up 0.15/0.20 um |
| alpzet_array | spice/alpzet_array.sp | 16 x 16 cells with estimated bitline (8 fF) and wordline (10 fF) wire, typed out by spice/make_array.py |
| alpzet_rowdec | spice/alpzet_rowdec.sp | NAND2 predecode, NOR2 row select, wlen gate, wordline drivers behind a shared header |
| alpzet_colmux | spice/alpzet_colmux.sp | precharge and equalise of both columns and the sense nodes, PMOS read mux, NMOS write mux |
| alpzet_wdrv | spice/alpzet_wdrv.sp | NMOS pull-downs gated by WEN and data, cross-coupled PMOS hold |
| alpzet_sense | spice/alpzet_sense.sp | StrongARM latch, isolating inverters, NOR latch, DOUT driver |
| alpzet_delay | spice/alpzet_delay.sp | two-stage chain from the read start, AND with it, SAE buffer for eight amplifiers |
| alpzet_ctrl | spice/alpzet_ctrl.sp | clock buffer, 15 input latches, precharge, wordline, write and read enables, column selects |
| alpzet | spice/alpzet.sp | top level, 2,483 devices |

The datasheet (doc/datasheet.rst) gives the ports, the cycle and the timing. The design review
table is in doc/design_review.rst and the failures met while designing in doc/design_notes.rst.

## Running

`make` regenerates the array netlist and the bench stimulus, runs every bench once at the typical
corner through `signoff sim` and prints its figures. `make test` is what CI runs: it checks that
the committed array netlist and stimulus equal their generators' output, runs the Python tests
(`pytest`), and runs `signoff run` whole on each configuration in signoff/. `make slice` times
the first ten clock cycles of the function bench at ss on one thread and prints the projected run.
`make` took about 40 min and `make test` 48 min on the machine described under Run times.

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, scipy
and pytest, and `signoff`, the machine's sign-off command, which judges every row of
signoff/alpzet.limits.toml over the corners and mismatch samples. The last line of its output is
its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is
SIGNOFF OPEN, and CI prints that list.
