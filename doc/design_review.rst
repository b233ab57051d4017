Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the requirements and the plan. They worked concrete cases by hand and in Python, and no circuit was
simulated for the review. A second review of the plan, also without simulation, found three more
cases (S1 to S3). The table keeps each finding with its severity, the fix, and the test or run that
covers it. A run named here is a ``signoff`` run of the bench on the schematic, and its figure is in
the results table of the README.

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
       asks.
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
       corner. The self-test controller must meet the same figures (its rule is in
       ``signoff/pending`` until it is built).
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
     - Not built yet: the rule is in the ``bist_bench`` row of ``signoff/pending``.
