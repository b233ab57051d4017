Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the requirements and the plan. They worked concrete cases by hand and in Python, and no circuit was
simulated for the review. A second review of the plan, also without simulation, found three more
cases (S1 to S3). The first-cut macro was then reviewed by reading its netlists and simulating its
benches (V1 to V9), and the repairs and the drawing plan by reading alone (W1 to W5). The drawn core
was reviewed by a clean-clone CI run and by ``signoff sim`` runs with extra probes and with the
kit's mismatch models (X1 to X3), and its repair plan by reading the netlists and running single
devices and benches in a copy (Y1 to Y5). The macro with its error model and self-test was reviewed
by a clean-clone CI run and ``signoff sim`` runs (Z1 to Z5), and the plan for the drawn bit slice
by reading (P1 to P5). Each table keeps a finding with its severity, the fix,
and the test or run that covers it. The runs of the first two tables were ``signoff`` runs on the
schematic. The runs named in the last three are on the extracted cell and array with the schematic
periphery unless they say otherwise, and the figures of
the whole ``signoff run`` are in the results table of the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Input latches that open on CLK low alone let the next word's data reach a write driver while
       the row written is still open, so the word just written can take the next word's data.
     - The latches open only when CLK, WEN and the uncut wordline enable (``wlon``) are all low.
     - Project row ``write_close_before_data`` on ``function.wl_to_data_ns``, the time from the
       written wordline falling through 0.2 V to the first data edge at a write driver, at every
       corner (positive at ss and ff is required). In ``signoff run signoff/alpzet.toml`` of
       2026-12-25 on the schematic it was 0.188 ns at ff and 0.478 ns at ss, least at ff.
   * - R2
     - high
     - A sense margin taken as ``split - abs(offset)`` folds the offset's tail, and passes the locked
       sigma/mean at a split of only 4.4 offset sigmas.
     - Two rows, ``margin0 = split0 - offset`` and ``margin1 = split1 + offset``, with the offset
       signed. No absolute value or per-sample minimum is taken.
     - ``tests/test_margin.py``: 4.4 sigma fails and 8 sigma passes over fixed-seed offsets, a
       flipped sign changes the verdict, and the folded form is shown to pass where the signed form
       fails.
   * - R3
     - high
     - The function bench on 2,400 devices for 1.3 us could exceed the time of one run and of CI.
     - A 10-cycle slice at ss was timed first and the function bench's ``minutes`` set to twice
       the projected run.
     - ``make slice`` on 2026-12-25: 110 ns at ss in 172.8 s of CPU on one thread, projecting
       34.3 min, so ``minutes`` is 69 and the bench stays one deck. In ``signoff run
       signoff/alpzet.toml`` of the same day the five corners took 29.3 to 34.9 min each (README,
       Run times).
   * - R4
     - high
     - The whole CI run could exceed 90 min on 8 cores.
     - Each bench is held to its run cap (sense under one minute by splitting the offset search
       into its own deck), and faults aim only at short rows.
     - The whole ``signoff run`` of 2026-12-25 took 48.5 min on 8 cores, and CI on a clean clone
       the same day ran its test command in 48.1 min (README, Run times).
   * - R5
     - high
     - The locked ``read_snm_z`` takes the smaller lobe, which overstates the tail of two
       anti-correlated lobes, and a threshold-only sigma leaves out the kit's other mismatch terms.
     - The snm bench prints both lobes (``snm_q0_mv``, ``snm_q1_mv``) and the project rows
       ``read_snm_z_q0`` and ``read_snm_z_q1`` hold each lobe to a Z of 5.9 at ss, ff and fs with
       the kit's full mismatch model (50 samples).
     - Project rows ``read_snm_z_q0`` and ``read_snm_z_q1``. The model's per-lobe sigma and its
       comparison with a 300-sample run come with the error model (listed in ``signoff/pending``).
   * - R6
     - high
     - No locked limits file of kind analog exists for the drawn cells.
     - The drawn bitcell and array, their configuration of kind analog and their DRC, LVS and
       extraction are listed in ``signoff/pending`` until they are drawn.
     - ``signoff/pending`` rows ``alpzet_bitcell_layout``, ``alpzet_array_layout`` and
       ``alpzet_analog_config``.
   * - R7
     - medium
     - A sense bench with wordline and sense enable from bench sources overstates the bitline window.
     - The sense bench is driven from CLK through ``alpzet_ctrl``, ``alpzet_delay`` and one
       ``alpzet_rowdec`` wordline with a full row of cells, and sense enable is loaded by eight
       sense amplifiers.
     - Compared once outside CI on the schematic at 1.08 V: ``signoff sim`` of sense with no
       mismatch at ss and sf against ``split_at_sae_mv`` of the access rows in ``signoff run
       signoff/alpzet.toml`` of 2026-12-25. At ss the sense bench gave 216.0 mV (reading a 0) and
       218.4 mV (reading a 1) against 211.1 mV in the macro, 2.3 % and 3.5 % above it; at sf
       199.6 mV and 200.7 mV against 192.9 mV, 3.5 % and 4.0 % above, inside the 10 % the review
       asks. Since the sense bench's read became the first after an idle (V4), it splits less than
       the access bench's read, which follows other accesses. With the other six bits' column
       mux, write driver and sense amplifier now on the control lines of the sense bench (design
       notes, Sense bench split below the access bench), the CI run of 2026-12-26 on the
       extracted cells (commit f7bab70) gave 243.7 mV against 290.6 mV at ss and 212.4 mV
       against 254.5 mV at sf (means of 30 samples against the access bench with no mismatch),
       16 % and 17 % below, where it was 24 % and 27 % before. The column deck's integration,
       which read the split 1.2 to 3.5 % high, was then brought within 0.7 % of a run capped at
       a 5 ps step, and the CI run of d955501 gave 240.7 mV and 209.6 mV, 17 % and 18 % below.
       That is still outside the 10 %, in the conservative direction. About 9 % of it is the sense
       bench's columns, built from the cell extracted alone, which counts its shared edge shapes
       in every cell, and the rest is not accounted for.
   * - R8
     - medium
     - A physical checkerboard read in address order passes 240 of 512 bits even if SAE never fires.
     - Writes go in descending order and reads in the order 0, 1, 3, 2, ... after an unscored read,
       so every read flips all eight bits.
     - Read order in ``benches/make_stimulus.py``. Recorded once outside CI with the planted patch
       ``tests/faults/sae_off_word2.patch``, ``signoff sim`` of function at tt, 1.2 V on the
       schematic: 16 bit errors of 512 (the two reads of word 2), so ``function_typical`` was
       missed; the same run without the patch in ``signoff run signoff/alpzet.toml`` of
       2026-12-25 gave 0.
   * - R9
     - medium
     - From an unknown power-up DOUT one access edge may never happen.
     - The access bench writes 0x00 and 0xFF to two words and reads FF, 00, FF, measuring the fall
       on the second read and the rise on the third. DOUT not at the opposite rail before a
       measured read is an error.
     - ``access`` row at every corner. Recorded once outside CI with the bench variants
       ``tests/cases/access_latch_start0.patch`` and ``access_latch_start1.patch`` (full supply
       from the start, the eight output latches set by ``.ic``), ``signoff sim`` of access at tt,
       1.08 V on the schematic: DOUT0 stood at 0 V and at 1.08 V before the first edge, and both
       runs measured both edges and gave the same 1.748 ns access and 225 mV split at SAE.
   * - R10
     - medium
     - Writing 256 cells for the leakage bench is costly, and ``.ic`` on the cells alone leaves the
       output latches in crowbar.
     - CE and CLK low from the start, every cell and output latch set by ``.ic`` at full supply, and
       a state check that fails the run if any cell or DOUT is not at a rail.
     - ``standby_leakage`` row. Recorded once outside CI with the planted patch
       ``tests/faults/leakage_no_latch_ic.patch``, ``signoff sim`` of leakage at ff, 1.32 V, 110 C
       on the schematic: all eight DOUT came up at 1.32 V instead of 0 V, the state check printed
       ``error: 8 cells or outputs lost their state`` and the row was not measured.
   * - R11
     - medium
     - The error model cannot read the sense bench's runs.
     - The model reads one column itself and takes the offset sigma from threshold steps on the
       sense amplifier alone.
     - Comes with the error model (listed in ``signoff/pending``).
   * - R12
     - medium
     - With the read ratio set by the access length, the write margin was at risk at sf.
     - The write ratio is set by the pull-up length (0.20 um), the access device is at minimum
       width and 0.15 um, and read SNM was re-checked at fs, 110 C.
     - ``write_margin`` at every corner, and the project row ``write_margin_crossings`` at ss and ff,
       -20 C and 110 C, 1.08 V. Once outside CI, ``signoff sim`` of write gave 288.3 mV at ss,
       -20 C and 458.4 mV at ff, 110 C (1.08 V, schematic).
   * - R13
     - medium
     - The leakage budget and the access budget were optimistic.
     - SAE chain started from the uncut wordline enable, leakage budget split between array and
       periphery, and long channels on the periphery's pull-ups that are off in standby.
     - ``standby_leakage`` and ``access`` rows, and ``access.wl_to_sae_ns``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - Setup and hold times had no value, so the self-test controller or any register could change
       the inputs before the latches close.
     - Setup and hold are stated in the datasheet (0.8 ns and 0.4 ns at the pins). Each latch
       input passes two slow stages, so the data reaches the pass gate after the latch has closed.
     - Function bench: every input is valid only in that window and inverted outside it, at every
       corner. The self-test controller's SDC sets output delays of 0.8 ns (setup) and -0.4 ns
       (hold) on CE, WE, ADDR and DIN, so the rows ``bist_setup_slow``, ``bist_hold_slow``,
       ``bist_setup_fast`` and ``bist_hold_fast`` of the stock flow's slacks hold it to the window.
   * - S2
     - high
     - After a read, SAE has already cut WLEN, so a latch condition on WLEN would reopen the latches
       while the uncut enable is still falling and let a write pulse a wordline on an unsettled
       address.
     - The latches open on the uncut enable ``wlon`` and WEN. The cut enable is ``wlen``.
     - Project row ``read_then_write_no_wordline``: the highest ``wlen`` between a read's SAE and
       the next edge, when a write follows, must stay under 100 mV at every corner.
   * - S3
     - medium
     - A March C- test on solid backgrounds cannot see two data bits shorted together.
     - The controller must repeat the March sequence on the backgrounds 0x55, 0x33 and 0x0F and
       their complements, and its memory model must hold a bit-to-bit short as a test case.
     - ``bist_bench`` row: the bench bridges DIN[0] to DIN[1] (once as a wired AND, once as a
       wired OR) and two pairs of neighbouring sense outputs (DOUT[3] with DOUT[4] as an AND,
       DOUT[6] with DOUT[7] as an OR), and the controller fails each of them.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - A read at ss swung its bitline to 0 V and the StrongARM's kickback through the open read mux
       dragged the high bitline to 0.71 V (65.5 % of VDD) with the wordline on.
     - The read mux opens from ``isolate_b``, a copy of the sense enable taken from the delay
       chain's second stage without the buffer's load, so the sense nodes leave the bitlines before
       the latch fires. The wordline is cut from the chain's first stage through ``cut``, and the
       row decoder's cut path is wider.
     - Project rows ``read_high_bitline`` (at least 90 % of VDD) and ``read_low_bitline`` (at least
       50 %) from the access bench at every corner. At ss the first cut gave 65.5 % and -1.1 %.
   * - V2
     - high
     - ``wd0`` floated to -0.33 V before a write and the written pair's high bitline dipped to
       0.30 V, because the NMOS write mux passes only VDD - Vtn.
     - WD and WDB are precharged to VDD while WEN is low, a cross-coupled PMOS keeper on each
       bitline pair holds the high side, the write mux opens from ``act`` before the wordline and
       the drivers' pull-downs are 2 um.
     - Project rows ``write_high_bitline`` (at least 90 % of VDD) and ``write_path_low`` (at least
       -100 mV) from one transient write in the access bench at every corner. At ss the first cut
       gave 27.8 % and -358.5 mV.
   * - V3
     - medium
     - The write bench flipped only one side, through 200 ohm, so the write half of the bit-fail
       budget was not judged under mismatch.
     - The write bench drives the cell through the bench's input buffers, ``alpzet_wdrv`` and
       ``alpzet_colmux`` and writes both directions in one ``.dc`` sweep of the wordline that
       follows the held state, 1.5 to 5 s a run.
     - ``write_margin`` at every corner, and project rows ``write_margin_z_q0`` and
       ``write_margin_z_q1`` (sigma/mean at most 0.1694, 50 samples at ss and sf).
   * - V4
     - medium
     - After a long idle the wordline drivers' supply ``vwl`` sagged and the first read split
       less than later reads.
     - The header turns on with the latched CE during the setup time and stays on until the
       delayed wordline enable has fallen.
     - The sense bench's read is the first after an idle, from the standby operating point. The
       access bench prints ``vwl_low_mv`` and ``wl_peak_mv``.
   * - V5
     - medium
     - The function deck's read count could never trip, and a failed access measure kept an old
       delay in a plain ngspice run.
     - Every measure of the access and function decks starts from an impossible value and the deck
       prints an error and no figure if one is left.
     - Recorded outside CI by plain ngspice: ``tests/cases/access_sae_cut.patch`` (bit 3's sense
       enable tied low) printed ``error: 2 measures failed`` and no access time, and
       ``tests/cases/function_short_transient.patch`` (the ramp half stopped at 355 ns) printed
       ``error: 248 measures failed``.
   * - V6
     - medium
     - CI took 48.1 min and the extracted array slows the function bench further.
     - The function bench is a command bench that runs its two halves side by side, the
       checkerboard from the supply ramp and the inverse written over a checkerboard preset by
       ``.ic``, each scoring its own reads. The preset half starts from its ``.ic`` levels with no
       operating point. Both halves and the power bench use KLU and a 0.5 ns maximum step, with a
       point of the supply ramp every 0.25 ns, and the halves a truncation error tolerance of 10.
       The access, leakage and sense column decks use KLU. The two configurations run at the same
       time.
     - CI time and CPU in the README, Run times.
   * - V7
     - medium
     - Standby leakage was 8.78 nA a bit against 10.
     - The split by block is kept in the design notes, and the array's own share is a row of the
       analog configuration.
     - ``standby_leakage`` on the extracted array, and ``array_leakage`` with the project row
       ``array_leakage_budget`` (at most 5.7 nA a bit).
   * - V8
     - low
     - Nothing checked that the patches under tests/ still apply.
     - A test applies every patch under ``tests/faults`` and ``tests/cases`` to a copy of the tree.
     - ``tests/test_patches.py``.
   * - V9
     - low
     - ``ctrl_latch`` wrote its slow inverters as raw devices, and ``make`` ran the benches one after
       another.
     - ``ctrl_latch`` uses ``ctrl_inv``, and ``make`` runs the benches side by side.
     - Reading; ``make``.

Review of the repairs and the drawing plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - Split in two, the function bench lost its only read followed by a write.
     - The preset half starts with a scored read of word 1 (0xFF against output latches preset to
       0), followed at once by the first inverse write.
     - ``read_then_write_no_wordline`` at every corner, measured in the preset half.
   * - W2
     - high
     - A bare cell with its ties in strap columns cannot pass LVS alone, and an array row at the
       macro's 10 nA a bit fails only after the macro's row.
     - Each cell carries a share of a substrate tie at two corners and a well tie abutted to each
       pull-up's source, and the array's row is tightened to its own budget.
     - ``lvs`` of both cells in ``signoff/alpzet_core.toml``; ``array_leakage_budget``.
   * - W3
     - high
     - An NMOS write mux alone cannot hold the high bitline at VDD.
     - A cross-coupled PMOS keeper on each bitline pair, 0.60 um.
     - ``write_high_bitline`` at every corner.
   * - W4
     - medium
     - A read-mux select taken from SAE arrives after the kickback, and the offset deck drove the
       pair through 10 kohm from a held source.
     - Isolation from the delay chain ahead of SAE. The offset deck drives a 16-cell bitline pair
       through ``alpzet_colmux``, with the read mux opened by ``isolate_b`` through the same gate as
       in the control block and SAE from ``alpzet_delay``.
     - ``read_high_bitline``; ``sense_margin_z0`` and ``sense_margin_z1``.
   * - W5
     - medium
     - Transient write runs under mismatch and the configurations run one after the other would
       take CI past 60 min.
     - Write margin by ``.dc`` sweeps, and both configurations at once in ``make signoff``.
     - CI time and CPU in the README, Run times.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - Standby leakage with mismatch: four fixed-seed samples of the leakage bench drew 9.89 to
       10.08 nA a bit at ff, 1.32 V, 110 C against 9.27 nA on nominal devices, two of them over
       the specification's 10 nA.
     - The periphery's standby current cut from devices off the access path (the NOR latch of the
       sense amplifiers, the WEN driver, the latch outputs), 8.90 nA a bit on nominal devices. The
       cut in the slow inverters (to 8.52 nA) was given back, because it stopped the function bench
       at ff (design notes, Slow inverters and the function bench at ff).
     - Project row ``standby_leakage_mismatch``, every one of six samples at most 10 nA; the split
       by block in the design notes.
   * - X2
     - high
     - The periphery was simulated with no wire load, so access, the sense window and power were
       optimistic.
     - A capacitor on every line that leaves its block, inside the block that drives it, from its
       length over the drawn array and the array's extracted figures (0.39 fF/um on Metal3,
       0.24 fF/um on Metal2).
     - Every row of ``signoff/alpzet.toml`` at every corner; access, split and power before and
       after in the design notes (Wire loads on the periphery).
   * - X3
     - medium
     - Access at ss, 1.08 V, 110 C missed the 2.5 ns stretch row, with the wordline waiting for the
       whole precharge release in series and 0.70 ns from SAE to DOUT.
     - The wordline enable taken from the precharge chain's second stage, a sharper wordline cut,
       a faster decoder enable and a retimed isolation and sense amplifier.
     - ``access_stretch`` at every corner and at the crossings; project row
       ``precharge_off_before_wordline``.
   * - Y1
     - high
     - The paths that X3 speeds up are pmos that are off in standby, so a faster access could cost
       the leakage that X1 needs.
     - The leakage cuts are off the access path, and the faster stages are nmos or stacks that are
       off in standby, or pmos at 0.15 to 0.18 um.
     - ``standby_leakage`` and ``standby_leakage_mismatch`` after the access repairs.
   * - Y2
     - medium
     - The sense decks instantiate the blocks without the top level, so wire loads placed there
       would miss the sense rows.
     - Each wire capacitor sits in the block that drives the line. The offset deck's stand-ins for
       the other amplifiers' sense enable and read-mux gates were sized again to the column
       bench's edges, with a trim on ``isolate_b``.
     - ``sense_margin_z0`` and ``sense_margin_z1`` at every corner.
   * - Y3
     - medium
     - A model of the nominal split against the offset alone would put the sensing tail eight
       orders too low.
     - The model's own column read steps the read cell's access and pull-down devices and the
       read-mux pair. Its sensing Z is still about 1.45 times that of the sense rows, because the
       split also spreads with the delay chain and the wordline cut, which it does not step.
     - The model's sensing Z against the sense rows of the same run (README); a test where twice
       the split's sigma moves P_fail.
   * - Y4
     - medium
     - The extracted cell's devices are X0 to X5, so an ``alter`` by schematic name fails.
     - Devices picked by type and nets.
     - ``tests/test_devices.py`` on a renumbered netlist; the model bench at every corner.
   * - Y5
     - medium
     - The new rows and the model bring CI past 200 CPU-min.
     - The access deck's maximum step of 0.03 ns (73 % of the CPU, 14 ps longer at ss) and the
       leakage deck's 1 ns (75 %, the same figure). The CI run of 47642e0 held to two cores used
       189.5 CPU-min in 95.1 min.
     - CI's CPU printed by ``.ci/run``; a run of ``.ci/run`` held to two cores, in the README.

Review of the model and the self-test
-------------------------------------

The macro with its error model, self-test controller and Verilog model was reviewed by a
clean-clone CI run, by a self-test bench kept outside the project, by reading, and by ``signoff
sim`` runs of the leakage bench with twenty mismatch samples and of the snm bench with fifty at ss
and low supply (Z1 to Z5). Its plan for the drawn bit slice was then read against the array's
labels, the model's device grouping and the offset deck (P1 to P5). P1 to P4 belong to the drawn
slice and are covered when it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Z1
     - high
     - CI took 294 CPU-min on one host and 141.1 min held to two cores, past CI's 120. The
       function bench's ten halves were about 180 CPU-min and the sense bench's 150 runs about 70,
       most of each sense run in parsing, a stepped operating point and a seven-step offset search.
     - The function halves use trapezoidal integration (0.80 of the old CPU side by side at ss,
       every bit right at every corner). The sense decks start from their idle levels and search the
       offset by interpolation (0.54 side by side at sf). Both score in loops of the control
       language. Design notes, Function bench integration and Sense bench operating point and offset
       search.
     - CI's CPU printed by ``.ci/run`` and a run held to two cores, in the README.
   * - Z2
     - high
     - Twenty fixed-seed samples of standby at ff, 1.32 V, 110 C gave 9.33 to 9.93 nA a bit (mean
       9.59, sigma 0.17), so about one macro in 140 would miss the specification's 10 nA.
     - Not fixed. The cut was listed by block, and the last attempt (the control block's slow input
       stages from long pmos and minimum nmos, its latch outputs and keep-closed pull-ups, 8.475 nA a
       bit, twenty samples 8.822 to 9.431) stopped the function bench's ramp half at ff under the
       trapezoidal decks, so it was given back and standby stays at 8.903 nA a bit. The earlier
       attempts that came nearer 8.0 nA slowed access or read wrong bits at ff (design notes,
       Standby leakage cut for the mismatch margin, given back).
     - ``standby_leakage`` and ``standby_leakage_mismatch`` in CI; twenty-sample runs before and
       after, in the README.
   * - Z3
     - medium
     - The model's VMIN at ss, 0.338 V, comes from a line fitted at 0.9 and 1.32 V that overstates
       SNM at low supply, with a first-order sigma under the sampled one; direct runs put it near
       0.44 to 0.49 V.
     - Eq. 8 from the fit is kept as ``vmin_linear_v``, and VMIN is refined with butterflies and
       one-sigma steps at the estimate until it moves less than 10 mV, then again with sigma from
       32 fixed-seed samples at the low point (0.412 V at ss).
     - ``model_vmin_stretch`` on ``vmin_v``; tests with a bending SNM and a refinement that never
       settles; a 300-sample snm run at 0.4115 V at ss gave Z 5.19 and 5.28 (README, Error model).
   * - Z4
     - medium
     - The 0.7 ns DOUT hold of the datasheet, the Verilog model and the self-test's SDC was measured
       once outside CI.
     - Project row ``dout_hold`` on ``access.dout_hold_ns``, at least 0.7 ns at ff at its own
       1.32 V and -20 C.
     - The row in CI.
   * - Z5
     - low
     - The note on ``array_leakage_budget`` gave the first cut's periphery split.
     - The note gives the measured split.
     - Reading of ``signoff/alpzet_core.toml``.
   * - P5
     - medium
     - 8.0 nA a bit needs about 231 nA cut from the periphery's 1,004 nA, and little of the sense
       amplifiers and write drivers is off the access path; dummies beside the sense amplifier's
       input pair with their outer diffusion on vss would add about 168 nA.
     - The cut was listed by block before each change (control 395 nA, sense amplifiers 307 nA, row
       decoder 170 nA, write drivers 101 nA, delay 31 nA). What the periphery draws beyond the
       control block's slow stages is on the access path (DOUT drivers 81 nA, the sense amplifiers'
       set and reset buffers 87 nA and tails 77 nA, the wordline header 43 nA, the decoder's enable
       buffer 41 nA). No dummy was added beside the input pair.
     - ``standby_leakage_mismatch``; the slice's ``sense_leakage`` row when the slice is drawn.
