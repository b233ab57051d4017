# alpzet

alpzet is a 256-bit single-port synchronous 6T SRAM hard macro for the register files and small
caches of a processor, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 110 C).
It holds 32 words of 8 bits on 16 rows and 16 columns, and one rising clock edge starts one read or
one write at 100 MHz. The bit cell and the 16 x 16 array are drawn by klayout.db scripts under the
kit's ordinary logic rules and signed off for DRC, LVS and extraction. The periphery is hand-written
transistor netlists, and the whole macro is simulated in ngspice with the extracted cell and array.
A March C- self-test controller in SystemVerilog goes through the kit's stock OpenROAD flow, and a
behavioural Verilog model of the macro, which the controller's testbench runs against, ships as the
macro's view for system simulation.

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

Every figure below comes from the CI run of 2026-12-26 on commit 67a8bf0 (`.ci/run` on a clean
clone with an empty HOME, held to two cores with `taskset -c 0,1`, which ran `signoff run` on both
configurations; its `spec/table.md`, `values.csv` and run logs), except where a row names another run. The bit cell and the array are the
extracted layouts (capacitance only) in every bench, and the periphery blocks (row decoder, column
mux, write driver, sense amplifier, delay and control) are their schematics, with an estimated wire
capacitance on every line that leaves its block. signoff marks a row "met on the schematic" when
any block of its bench is a schematic. The model rows come from the error model (`model/bench.py`),
which simulates the extracted cell and the sense path at each corner. The self-test rows come from
Icarus (the controller's RTL against the Verilog model) and from the stock OpenROAD flow, routed and
timed at the slow and fast standard-cell corners. The run ended SIGNOFF PASS on
signoff/alpzet.toml and SIGNOFF OPEN on signoff/alpzet_core.toml, open only on its four rule rows
and the three rows of the undrawn bit slice in signoff/pending. The circuits are those of the CI run
of 5f1057e. The function halves now integrate by the trapezoidal rule and the sense decks start
from their idle levels with an interpolated offset search, which moved the function and sense
figures named below (design notes, Function bench integration, and Sense bench operating point and
offset search). Every other figure equals that run's at the precision printed.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| read_snm | at least 150 mV | 183.2 mV | fs, 1.08 V, 110 C | extracted cell | met |
| read_snm_z (smaller lobe, 50 samples) | sigma/mean at most 0.1694 | 0.0444 | ff, 1.08 V | extracted cell | met |
| read_snm_z_q0, q1 (project rows, 50 samples) | sigma/mean at most 0.1694 | 0.0695, 0.0834 | fs, 1.08 V | extracted cell | met |
| write_margin | at least 250 mV | 275.0 mV | sf, 1.08 V, -20 C | extracted cell, schematic driver and mux | met |
| write_margin_crossings (project row) | at least 250 mV | 280.4 mV | ss, 1.08 V, -20 C | as write_margin | met |
| write_margin_z_q0, q1 (project rows, 50 samples) | sigma/mean at most 0.1694 | 0.0695, 0.0814 | sf, 1.08 V | as write_margin | met |
| sense_margin_z0, z1 (30 samples) | sigma/mean at most 0.1694 | 0.0887, 0.1194 | sf, 1.08 V, -20 C | extracted cells, schematic periphery | met |
| access | at most 4 ns | 2.184 ns | ss, 1.08 V, 110 C | extracted array, schematic periphery | met |
| access_stretch | at most 2.5 ns | 2.184 ns | ss, 1.08 V, 110 C | as access | met (stretch) |
| read_high_bitline (project row) | at least 90 % of VDD | 98.3 % | fs, 1.08 V | as access | met |
| read_low_bitline (project row) | at least 50 % of VDD | 59.1 % | fs, 1.08 V | as access | met |
| write_high_bitline (project row) | at least 90 % of VDD | 92.2 % | fs, 1.08 V | as access | met |
| write_path_low (project row) | at least -100 mV | -86.3 mV | sf, 1.08 V | as access | met |
| precharge_off_before_wordline (project row) | at least 0 ns | 0.213 ns | ff, 1.08 V, -20 C | as access | met |
| standby_leakage | at most 10 nA a bit | 8.903 nA a bit | ff, 1.32 V, 110 C | as access | met |
| standby_leakage_mismatch (project row, 6 samples, each) | at most 10 nA a bit | 9.696 nA a bit (samples 9.474 to 9.696) | ff, 1.32 V, 110 C | as access | met |
| power | at most 0.5 mW | 0.2273 mW | tt, 1.2 V | as access | met |
| function_typical, function | 0 of 512 bits wrong | 0 at every corner | all five corners | as access | met |
| write_close_before_data (project row) | at least 0 ns | 0.315 ns | ff, 1.32 V, -20 C | as access | met |
| read_then_write_no_wordline (project row) | at most 100 mV | 9.8 mV | ss, 1.08 V, 110 C | as access | met |
| dout_hold (project row) | at least 0.7 ns | 0.844 ns | ff, 1.32 V, -20 C | as access | met |
| model_snm_agreement | at most 10 mV | 1.75 mV | ss, 1.08 V, 110 C | model, from butterflies of the extracted cell | met |
| model_vmin_stretch | at most 0.85 V | 0.412 V (0.338 V from the fit alone) | ss | model, refined below the fit (Error model) | met (stretch) |
| alpzet_core: read_snm | at least 150 mV | 183.2 mV | fs, 1.08 V, 110 C | extracted cell | met |
| alpzet_core: array_leakage, array_leakage_budget (project row, at most 5.7) | at most 10 nA a bit | 5.019 nA a bit | ff, 1.32 V, 110 C | extracted array | met |
| alpzet_core: drc, lvs, pex | zero errors, match | 0 errors, both cells match | | both layouts | passed |
| LU.b and wide-line spacing (`make rules`) | 20 um, 0 violations | 1.397 um, 0 violations | | both layouts | met, see below |
| bist_bench | 0 errors | 0 errors over 26 cases | | Icarus, RTL against the Verilog model | met |
| bist_reset | 0 unknown outputs | 0 of 92 samples | | Icarus, RTL | met |
| bist_route | 0 violations | 0 | | stock OpenROAD flow | met |
| bist_setup_slow, bist_hold_slow | at least 0 ns | 4.881 ns, 0.309 ns | slow, 1.08 V, 125 C | routed, extracted wires | met |
| bist_setup_fast, bist_hold_fast | at least 0 ns | 5.558 ns, 0.128 ns | fast, 1.32 V, -40 C | routed, extracted wires | met |
| bist_derate, bist_period | at least 5 %, at most 10 ns | 5 %, 10 ns | | the flow's SDC | met |

The planted faults were each caught in the same run: the narrow write-driver footer fails
write_margin, the pull-up contact left out of the drawn cell fails LVS, and the bit cell's pull-down
drawn and netlisted at 0.20 um fails read_snm (146.1 mV at fs, against 183.2 mV without it). The
same pull-down moves the model's VMIN at ss from 0.338 V to 0.013 V, in a run of the model bench on
a patched copy outside CI (design notes, Error model, where the direction is explained). The logic
fault, a word counter of the self-test controller that counts up in the descending elements, fails
bist_bench with 28,990 errors, all from the bench's sequence check, since a clean model still passes
its march.

The four rule rows of signoff/alpzet_core.toml stand in signoff/pending with a reason that starts
with "tool:". signoff voids a command bench that never reads the netlist it writes, and
layout/rules.py measures the drawn GDS, which no netlist describes. `make rules`, which runs
layout/rules.py with `--check` on both GDS files as part of `make test`, stands in and fails CI on
any violation. No line of the drawn core is wide enough for the wide-line rules, so their worst
margin is the Metal1 rule itself (0.220 um).

Figures at each corner from the same CI run (access bench at 1.08 V, function bench at each
corner's own supply; the sense split is the mean of 30 mismatch samples of the sense bench's first
read after an idle, and its Z is the mean over sigma of the margin reading a 0 and a 1):

| Corner | access (ns) | wordline to SAE (ns) | split at SAE, access bench (mV) | split, sense bench (mV) | sense Z, 0 and 1 | lowest read bitline (%) | written high bitline (%) | precharge off to wordline (ns) | function bits wrong |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.753 | 0.261 | 317.3 | 319.3 | 14.7, 10.7 | 62.6 | 93.5 | 0.267 | 0 |
| ss | 2.184 | 0.348 | 309.5 | 276.2 | 13.2, 9.4 | 63.9 | 93.4 | 0.332 | 0 |
| ff | 1.395 | 0.199 | 322.3 | 358.9 | 16.6, 11.8 | 61.6 | 92.9 | 0.213 | 0 |
| sf | 1.759 | 0.252 | 295.0 | 259.0 | 11.3, 8.4 | 64.9 | 94.2 | 0.273 | 0 |
| fs | 1.765 | 0.286 | 339.9 | 304.9 | 14.3, 10.7 | 59.1 | 92.2 | 0.258 | 0 |

Standby leakage meets the specification on every sample, but with little margin. Twenty
fixed-seed samples (`signoff sim signoff/alpzet.toml leakage --corner ff --samples 20` on 5632bdb,
the circuits of the CI run, outside CI) give 8.903 nA a bit on nominal devices and 9.330 to
9.928 nA a bit over the samples (mean 9.588, sigma 0.170), 2.4 sigma under 10 nA. The 8.0 nA a bit
aimed at was not reached. The last cut tried, in the control block's slow input stages and latch
outputs, gave 8.475 nA a bit and 8.822 to 9.431 nA over the same twenty samples (mean 9.133, sigma
0.163, `signoff sim` on 7805d0a), but stopped the function bench's ramp half at ff under the
trapezoidal decks, so it was given back. The cut by block and every attempt are in the design
notes (Standby leakage cut for the mismatch margin, given back).

The offset of the sense amplifier through the column mux had a sigma of 6.9 to 7.3 mV over the
30 samples of each corner. The sense bench's split spreads by 23 to 27 mV, about three times the
offset. The model's steps of the read cell and the read mux account for about 16 mV of it, and the
wordline's pulse, which now sets the split, also carries the mismatch of the delay chain and the
cut path. Against the drawn core (design notes, Wire loads on the periphery, Access path after the
wire loads), access at ss fell from 2.958 to 2.184 ns, the lowest read bitline at fs rose from 51.6
to 59.1 % of VDD, power at tt rose from 0.1885 to 0.2273 mW with the wire loads and the faster
periphery, and the worst sense Z fell from 10.2 to 8.4, above the 5.9 of the rows and the 8 that
the budget aims at.

## Error model

The error model (`model/`, numpy and scipy) is one command bench, `model`, that simulates through
the corner's models and the extracted cell. It sweeps the cell's butterflies at 0.9, 1.08 and
1.32 V, fits SNM = alpha Vdd + beta for each lobe from 0.9 and 1.32 V (Lacord et al., V_MIN
extraction methodology, Eq. 7), and compares the fit at 1.08 V with the butterfly there. It takes
sigma of each lobe from one-sigma steps of every term of the kit's mismatch (threshold, current
factor, W and L) on each of the six devices, picked in the extracted netlist by type and nets, and
finds VMIN where the smaller lobe's Z falls to 5.61 (Eq. 8, with sigma fitted against the supply
like SNM). That figure is printed as `vmin_linear_v`. The line overstates SNM at low supply, so the
bench refines it with butterflies and one-sigma steps at the estimate, draws each lobe's SNM and
sigma lines through that point and 0.9 V, and solves Eq. 8 again. Each later step is taken where the
lines through the last two steps cross (design notes, Error model). VMIN has settled when the
estimate lies within 10 mV of the supply last simulated, and a refinement that has not settled after
six steps is an error. The refinement runs twice. The first uses first-order sigma from the steps
(`vmin_first_order_v`). The second takes sigma at the low point from 32 samples of every mismatch
term of the six devices, drawn by numpy with seed 1 and applied by `alter` in the same ngspice run,
and prints `vmin_v`, on which `model_vmin_stretch` is judged (`vmin_samples` gives the count). Each
sample's first-order prediction serves as a control variate, so the sampled sigma carries the
samples' nonlinear part with about 0.5 % of scatter, where the plain spread of 32 samples would
scatter by about 12 %. For sensing it reads one column itself, steps the read cell's access and
pull-down devices and the read-mux pair for the split's own spread, steps every device of the sense
amplifier in the offset deck, and adds the input pair's noise from `.noise` over the integration
time as an estimate. P_fail is the sum of both lobes' tails and both sensing tails.

| Corner | SNM error (mV) | alpha, beta of each lobe | sigma a lobe (mV) | sigma_SNM/sigma_VT, pull-down | Z a lobe | VMIN from the fit, first-order refined, sampled refined (V) | sensing split, its sigma, offset sigma, noise (mV) | sensing Z, model | sensing Z, bench (0, 1) | P_fail |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.94 | 0.2056, 9.6 mV (both lobes alike) | 13.22 | 0.864 | 17.6 | 0.360, 0.437, 0.437 | 283.1, 16.1, 4.76, 0.32 | 16.9 | 14.7, 10.6 | 4.0e-64 |
| ss | 1.75 | 0.2090, 10.6 mV (both lobes alike) | 13.06 | 0.854 | 18.2 | 0.338, 0.410, 0.412 | 276.2, 16.6, 4.80, 0.46 | 16.0 | 13.1, 9.4 | 1.5e-57 |
| ff | 0.48 | 0.1834, 21.7 mV (both lobes alike) | 13.29 | 0.869 | 16.6 | 0.341, 0.443, 0.442 | 287.6, 15.0, 4.73, 0.31 | 18.3 | 16.7, 11.9 | 1.1e-61 |
| sf | 1.08 | 0.2271, 19.7 mV (both lobes alike) | 13.69 | 0.895 | 19.3 | 0.302, 0.215, 0.219 | 260.1, 16.7, 4.30, 0.26 | 15.1 | 11.4, 8.4 | 1.2e-51 |
| fs | 1.69 | 0.1581, 10.7 mV (both lobes alike) | 12.80 | 0.837 | 14.3 | 0.400, 0.546, 0.547 | 306.9, 15.3, 5.36, 0.76 | 18.9 | 14.0, 10.6 | 2.0e-46 |

The model's per-lobe sigma at ss (13.06 mV) was checked once outside CI against a 300-sample run of
the snm bench at ss (`signoff sim signoff/alpzet.toml snm --corner ss --samples 300`, commit
6ea0cf0, extracted cell), which gave 14.01 mV for the lobe holding Q = 0 and 14.27 mV for Q = 1: the
model is 6.8 and 8.5 % low, inside the 15 % asked of it. The same linear model applied to those 300
samples' own draws gave 14.01 and 14.30 mV, so the gap is the draws of that run, not a missing term.
Against the 50 samples of the rows read_snm_z_q0 and q1 of this CI run at ss, the rows give
sigma/mean 0.0560 and 0.0651 (about 13.3 and 15.5 mV on the 238 mV of the lobe), against the model's
0.0549, so the model is 2 % and 16 % under those 50 samples.

The VMIN column is from `signoff sim signoff/alpzet.toml model --corner X` runs of the model on
the extracted cell at each of the five corners, on commit fe4767d. The other columns of those runs
equal the CI run's at the precision printed. At ss the first-order refinement settled in three
steps (0.338, 0.398, 0.411 V) and the sampled one in a single step at 0.410 V. At sf SNM bends
sharply below 0.3 V, so the refinement lowers VMIN there (0.302 to 0.219 V), and the samples add
3 to 6 % to the first-order sigma, against under 1 % at the other corners. The refinement added
about 5 s of CPU to the cell half at ss (`cell_cpu_s` 4.64 and 5.18 s before, on 5632bdb, and 9.80
and 10.43 s after, for the two model runs of the corner). The cell half took 7.9 to 10.6 s at the
other corners. The whole `signoff sim` at ss (both model runs) took 139.4 s of CPU before and
143.6 s after, in which the sensing half's own 59.0 to 63.7 s a run vary by about as much as the
cell half's change.

The refined VMIN was checked once outside CI against a 300-sample run of the snm bench at ss at
0.4115 V (`signoff sim signoff/alpzet.toml snm --corner ss --samples 300 --at vdd=0.4115 -j 3`,
extracted cell, the benches of 5632bdb). The lobe holding Q = 0 gave a mean of 77.90 mV and a sigma
of 15.00 mV (Z 5.19), and the lobe holding Q = 1 80.26 and 15.20 mV (Z 5.28). The model's last
step, at 0.4102 V, gave 79.2 mV with a sampled sigma of 14.12 and 14.18 mV. The worse lobe misses 5.61 by 0.42. With SNM rising
0.23 V/V there, the direct VMIN of the 300 samples lies near 0.44 V, about 27 mV above the model's.
Its sigma is 6 to 7 % above the model's, as at 1.08 V, and the gap is again the draws of the fixed
seeds (design notes, Error model). Earlier 50-sample runs, whose draws spread more, had put it near
0.49 V. Every figure is far under the stretch row's 0.85 V.

The model's offset sigma (4.3 to 5.4 mV) is under the sense bench's (6.9 to 7.4 mV over its 30 fixed
seeds), and its sensing Z is above the sense bench's at every corner, because the bench's split also
spreads with the timing of the wordline cut, the isolation and sense enable, which the model does
not step (design notes, Error model). The bit-fail probability it prints for sensing is therefore
optimistic, and the sense rows on the transistors judge the sensing margin.

## Crossings

`make crossings` ran the short benches once, with no mismatch, at the crossings of the
specification's ranges, on the extracted cell and array: the access, sense and leakage benches on
commit 47642e0 (2026-12-26), and the snm and write benches, whose circuits have not changed since,
on commit 55858ab (2026-12-25). The access bench runs at 1.08 V at every crossing.

| Corner | read SNM (mV) | write margin (mV) | sense split (mV) | access (ns) | lowest read bitline (%) | written high bitline (%) | precharge off to wordline (ns) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -20 C (ss_cold) | 266.7 | 280.4 | 263.7 | 2.210 | 64.0 | 94.1 | 0.348 |
| ff, 1.08 V, 110 C (ff_hot_low) | 177.9 | 442.4 | 297.3 | 1.426 | 60.3 | 92.1 | 0.202 |
| ss devices, bcs passives, 1.08 V, 110 C (ss_bcs) | 238.1 | 344.1 | 276.2 | 2.174 | 63.9 | 93.4 | 0.332 |
| ff devices, wcs passives, 1.32 V, -20 C (ff_wcs) | 220.3 | 383.0 | 361.0 | 1.402 | 61.6 | 92.9 | 0.213 |

Standby leakage is specified at ff, 1.32 V, 110 C only. With wcs passives at those conditions it
is 8.903 nA a bit, the same as with the bcs passives of the locked corner. Every locked row holds at
the crossings, the stretch access row too, and the access bench's worst write path low is -91.8 mV
at ss, -20 C, inside its -100 mV.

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

CI is `.ci/run` on a clean clone with an empty HOME. Its test command is `make test`: generator
check, 292 Python tests, `make rules` and both `signoff run` at the same time. The shell's `times`
gives the CPU of everything the test command ran. The run of 67a8bf0 was held to two cores
(`taskset -c 0,1 .ci/run`), the machine's nominal size. For its first 57 minutes up to three ngspice
runs by hand shared the machine's other six cores, and for its last 30 minutes a `signoff run` of
another tree ran on four of them (cores 4 to 7). It passed (exit 0) with SIGNOFF PASS on
signoff/alpzet.toml and SIGNOFF OPEN on signoff/alpzet_core.toml, open only on the rows of
signoff/pending.

| Commit | Date | Cores | Wall | CPU (user + system) |
|---|---|---|---|---|
| 5277eb7 | 2026-12-25 | 8 | 1,581 s | 187.3 min |
| f7bab70 | 2026-12-26 | 8 | 1,514 s | 189.3 min |
| 92e158a | 2026-12-26 | 8 | 1,615 s | 200.1 min |
| d955501 | 2026-12-26 | 8 | 1,501 s | 190.3 min |
| 47642e0 | 2026-12-26 | 2 | 5,703 s (95.1 min) | 189.5 min |
| 5f1057e | 2026-12-26 | 2 | 8,467 s (141.1 min) | 281.1 min |
| 67a8bf0 | 2026-12-26 | 2 | 4,956 s (82.6 min) | 161.6 min |

CI must stay under 200 CPU-min, and held to two cores it must end within 105 min, inside CI's 120.
Hosts of this kind differ by about 1.5 times in speed, and the runs of f7bab70 and 92e158a, on the
same circuits, differ by 5.7 %, so CPU is compared as a ratio of an old and a new deck run side by
side on one machine. The run of 5f1057e missed both budgets on a slower host. The run of 67a8bf0
met both, with 161.6 CPU-min (160.4 user, 1.3 system) and 82.6 min held to two cores. Side by
side, the function bench's pair of halves at ss took 0.80 of its old CPU (1,212 against 1,519 s,
design notes, Function bench integration) and a sense run at sf 0.54 (design notes, Sense bench
operating point and offset search). What the change adds is the refined VMIN (about 5 s of CPU a
model run) and the access run of the `dout_hold` row (one run at ff, 1.32 V, -20 C). Both decks fall short
of the ratios aimed at, 0.75 for the function half and 0.5 for the sense run. A relative tolerance
of 2e-3 and a charge tolerance of 2e-14 on top of the function decks' trapezoidal rule, and both
together under gear, each stopped a half with a timestep too small at the clock's input buffer,
a relative tolerance of 1.5e-3 took more iterations than none, and looser truncation in the sense decks moved
sense enable or the offset (design notes, Function bench integration, and Looser integration of
the sense decks).

| Bench | Runs in CI | CPU a run | How the run was timed |
|---|---|---|---|
| function | 5 corners, two halves each | 602 to 610 s a half at ss (754 to 765 s with gear) | by hand on the netlists of `signoff sim` of 5632bdb, old and new decks side by side, four runs at once; the CI run's halves took 32,600 to 38,128 iterations |
| sense | 150 samples | 9.5 s (17.7 s on 5632bdb) | `signoff sim` at sf on 990e488 and on 5632bdb, 30 samples three at a time beside other runs; side by side by hand on three samples the new decks took 0.54 of the old CPU (design notes, Sense bench operating point and offset search) |
| access | 6 (5 corners at 1.08 V, and ff at its own supply for `dout_hold`) | 119 s | by hand at ss on the netlists of `signoff sim`, beside other runs |
| power | 1 | 132 s | `signoff sim` at tt |
| leakage | 7 (1 nominal, 6 samples) | 27 s | by hand at ff, 1.32 V, 110 C |
| model | 6 (each corner at 1.08 V, and ss again for the VMIN row) | 10 to 12 s for the cell and 52 to 64 s for sensing | the bench's own `cell_cpu_s` in the CI run of 67a8bf0, and `signoff sim` at each corner for sensing |
| write | 109 | 1.3 s | by hand, one run at tt |
| snm | 155, 5 in the analog configuration and 5 under the planted cell fault | 1.3 s | `signoff sim` at tt |
| bist_flow | 1 | 110 s | the flow script by hand, one core (101 s user, 9 s system) |
| bist | 2, once clean and once under the planted controller fault | 1.8 s | by hand, one core |
| bist_reset | 1 | 0.2 s | by hand, one core |

The function bench is still the largest part. Its two halves, 660 ns and 670 ns of the whole macro
(2,565 devices) with the extracted array, solve with KLU, trapezoidal integration and a 0.5 ns
maximum step, with a point of the supply ramp every 0.25 ns and a truncation error tolerance of 10
(design notes, Function bench over the CPU budget, Slow inverters and the function bench at ff,
and Function bench integration). It scores its 520 bits in a loop of the control language over a
list of sample times and bytes. Its `minutes` is 90. The analog configuration ran in under a
minute.

## Design

The cell's read ratio is set by the gate length of its access device and its write ratio by the
gate length of its pull-up, at fixed widths, following the cell sizing by gate length of Lacord et
al. (V_MIN extraction methodology, Layout definition, Table 3). The access device sits at minimum
width, so length is the knob that is left, and it is kept at 0.15 um because the kit's sg13_lv nmos
leaks more as its channel grows (see the design notes). The sense amplifier and the sense-enable
delay are sized to at least the cell's Z-score of 5.9. The wordline enable is taken from the
precharge chain's second stage, beside the precharge line's driver, so the wordline rises 0.21 to
0.33 ns after the precharge devices are off without waiting for the loaded precharge line. The
delay chain's first stage cuts the wordline, so the wordline's pulse sets the split and a read
swings its bitline by less than half the supply, and its second stage turns off the read mux as
sense enable fires. The first read after an idle splits 258 to 358 mV over the five corners, and
with the cells', the delay chain's and the amplifier's mismatch the sense rows' worst sigma/mean is
0.119 at sf, a Z of 8.4. These figures are from the CI run named under Results, with the extracted
cells.

| Block | File | Content |
|---|---|---|
| alpzet_bitcell | spice/alpzet_bitcell.sp | 6T cell, pull-down 0.50/0.13, access 0.15/0.15, pull-up 0.15/0.20 um; drawn by layout/bitcell.py |
| alpzet_array | spice/alpzet_array.sp | 16 x 16 cells, typed out by spice/make_array.py; drawn by layout/array.py, whose extraction brings the wire |
| alpzet_rowdec | spice/alpzet_rowdec.sp | NAND2 predecode, NOR2 row select, wlen gate, wordline drivers behind a shared header |
| alpzet_colmux | spice/alpzet_colmux.sp | precharge and equalise of both columns and the sense nodes, PMOS read mux, NMOS write mux, cross-coupled PMOS keeper on each pair |
| alpzet_wdrv | spice/alpzet_wdrv.sp | NMOS pull-downs gated by WEN and data, WD and WDB precharged while WEN is low, cross-coupled PMOS hold |
| alpzet_sense | spice/alpzet_sense.sp | StrongARM latch, isolating inverters, NOR latch, DOUT driver |
| alpzet_delay | spice/alpzet_delay.sp | two-stage chain from the read start: the first stage cuts the wordline, the second turns off the read mux (isolate_b, through a weak gate so that it lands with SAE) and fires SAE through a buffer for eight amplifiers |
| alpzet_ctrl | spice/alpzet_ctrl.sp | clock buffer, 15 input latches, precharge, wordline enable from the precharge chain's second stage, write and read enables, column selects, wordline-driver header from the latched CE |
| alpzet | spice/alpzet.sp | top level, 2,565 devices |
| alpzet (model) | rtl/alpzet.v | behavioural Verilog model of the macro with setup and hold checks, the view for system simulation |
| alpzet_bist | rtl/alpzet_bist.sv | March C- self-test controller on the backgrounds 0x00, 0x55, 0x33 and 0x0F, 1,280 operations |

Every line that leaves a periphery block carries an estimated wire capacitance inside the block
that drives it, from its length over the drawn array (58.6 by 21.6 um) and the array's extracted
figures, 0.39 fF/um on Metal3 and 0.24 fF/um on Metal2, with the length beside it in the netlist.

The self-test controller's testbench (tb/bist_tb.sv) injects each fault from the bench into the
Verilog model, by hierarchical references into its storage or by force on its pins, so the model
carries no fault switch. The flow (flow/run.sh) runs the stock ORFS flow on the controller at
10 ns and times the routed block at each corner alone.

The datasheet (doc/datasheet.rst) gives the ports, the cycle and the timing, every result with its
source, the self-test controller and the Verilog model. The design review
table is in doc/design_review.rst and the failures met while designing in doc/design_notes.rst.

## Running

`make` regenerates the array netlist and the bench stimulus, draws the cell and the array, runs
every bench once at the typical corner through `signoff sim`, side by side, and prints its
figures. `make test` is what CI runs: it checks that the committed array netlist and stimulus
equal their generators' output, runs the Python tests (`pytest`), checks the drawn core against
LU.b and the wide-line spacing rules (`make rules`), and runs `signoff run` whole on both
configurations at the same time. `make layout` writes build/gds/alpzet_bitcell.gds and
build/gds/alpzet_array.gds, and `make plots` draws the two layout pictures in doc/ from them and
then the datasheet's curves, each script from its own `signoff sim` under build/plots/ (a few
minutes, not in CI, and it needs matplotlib and Pillow). `make bist` runs the controller's
testbench and reset test in Icarus, and `make flow` the stock flow, with its work in build/flow.
`make crossings` runs the short benches once at the crossing corners of crossings/alpzet_crossings.toml.
`make slice` times the first ten clock cycles of the function bench's ramp half at ss on one thread.
`make idle` writes the sense decks' idle levels (`benches/sense_column_idle.inc` and
`benches/sense_offset_idle.inc`) again from their own operating points at tt, after a change to the
circuits that moves a node's idle level.
On a clean clone of 5f1057e held to four cores, `make` ended with exit 0 after 1,222 s.

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python module,
Magic and Netgen, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`,
Python 3 with numpy, scipy and pytest, and `signoff`, the machine's sign-off
command, which judges every row of signoff/alpzet.limits.toml and signoff/alpzet_core.limits.toml
over the corners and mismatch samples and signs off the drawn cells' DRC, LVS and extraction. The
last line of its output is its verdict, and only SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN, and CI prints that list.
