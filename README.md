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

## Design

The cell's read ratio is set by the gate length of its access device and its write ratio by the
gate length of its pull-up, at fixed widths, following the cell sizing by gate length of Lacord et
al. (V_MIN extraction methodology, Layout definition, Table 3). The access device sits at minimum
width, so length is the knob that is left, and it is kept at 0.15 um because the kit's sg13_lv nmos
leaks more as its channel grows (see the design notes). The sense amplifier and the sense-enable
delay are sized to the same Z-score as the cell: the StrongARM input pair sets an offset sigma of
about 9 mV, and the delay chain is trimmed by its gate length so that the bitline split at sense
enable is at least 8 offset sigmas at every corner, against 5.9 required.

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

## Results

RESULTS_TABLE

## Running

`make` regenerates the array netlist and the bench stimulus, runs every bench once at the typical
corner through `signoff sim` and prints its figures. `make test` is what CI runs: it checks that
the committed array netlist and stimulus equal their generators' output, runs the Python tests
(`pytest`), and runs `signoff run` whole on each configuration in signoff/.

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, scipy
and pytest, and `signoff`, the machine's sign-off command, which judges every row of
signoff/alpzet.limits.toml over the corners and mismatch samples. The last line of its output is
its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is
SIGNOFF OPEN, and CI prints that list.
