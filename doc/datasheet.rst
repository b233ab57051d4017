alpzet datasheet
================

alpzet is a 256-bit single-port synchronous 6T SRAM hard macro on IHP SG13G2 with sg13_lv devices,
organised as 32 words of 8 bits on 16 rows and 16 columns. One rising clock edge with CE high starts
one read or one write. The macro runs at 100 MHz from 1.08 V to 1.32 V and from -20 C to 110 C.
Each bit owns two adjacent columns, so ADDR[4:1] selects the row and ADDR[0] the column of the pair
(physical column 2b + ADDR[0] for bit b).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - clock, a rising edge with CE high starts an access
   * - CE
     - input
     - chip enable, active high, low keeps the macro in standby
   * - WE
     - input
     - 1 writes DIN, 0 reads
   * - ADDR[4:0]
     - input
     - word address, ADDR[4:1] row, ADDR[0] column
   * - DIN[7:0]
     - input
     - write data
   * - DOUT[7:0]
     - output
     - read data, held until the next read
   * - VDD, VSS
     - supply
     - 1.2 V core supply, substrate at VSS

In the netlist (spice/alpzet.sp) the buses are single ports named ``addr0`` to ``addr4``, ``din0``
to ``din7`` and ``dout0`` to ``dout7``.

Operation
---------

While CLK is low the macro precharges. Every bitline pair and the sense inputs are pulled to VDD
and equalised, all wordlines are low, the sense amplifiers are reset, and the input latches are
transparent so that the decoder settles on the next address.

When CLK rises the latches close, precharge ends, and the wordline enable follows from the
precharge chain's second stage, beside the precharge line's own driver rather than behind it. The
wordline path is longer than the precharge line's, so the precharge devices are off before the
wordline rises at every corner.

* Read: the cells of the selected row pull one bitline of each pair down. The PMOS read mux passes
  the selected pair of each bit to its StrongARM sense amplifier. A two-stage delay counted from the
  wordline enable times the read. Its first stage cuts the wordline enable, so the bitlines stop
  discharging before they have swung half the supply. Its second stage opens the read mux, which
  isolates the sense nodes from the bitlines as sense enable fires, so the latch's kickback
  stays off the bitlines. The output latch holds the result, and DOUT changes only on a read.
* Write: the write select opens the NMOS write mux of the selected column before the wordline
  rises, onto WD and WDB still precharged to VDD. The write enable then turns on the eight write
  drivers, which pull one line of each pair to VSS, while a cross-coupled PMOS keeper on the pair
  holds the other at VDD. Sense enable does not fire.

The wordline drivers share a supply behind a header that turns on with the latched CE during the
setup time and off only after the wordline has fallen, so the first read after an idle sees a full
wordline.

When CLK falls the wordline and write enables fall first and precharge starts after them. The input
latches open only when CLK, the write enable and the uncut wordline enable are all low, and the
fall of that enable is stretched by four slow stages so that the row is closed before new data
reaches a write driver. With CE low no wordline, write or sense enable fires and precharge stays on.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Note
   * - clock period
     - 10 ns
     - 100 MHz, 50 % duty
   * - input setup to CLK rising
     - 0.8 ns
     - CE, WE, ADDR and DIN
   * - input hold after CLK rising
     - 0.4 ns
     - CE, WE, ADDR and DIN
   * - CLK rising to DOUT valid
     - 4 ns at most
     - 1.08 V, worst corner, 15 fF load
   * - DOUT held after CLK rising
     - 0.7 ns at least
     - ff, 1.32 V, -20 C, 15 fF load

The function bench applies every input only in the setup and hold window and inverts it outside,
at every corner, with 100 ps edges through a two-inverter driver. The access time is taken at half
the supply, and the DOUT hold where an output that reads the opposite value has left its rail by
10 % of the supply. DOUT changes only on a read.

The access bench prints the hold as ``access.dout_hold_ns`` at 1.08 V at every corner of CI. It is
shortest at the fast corner's own 1.32 V and -20 C, where the project row ``dout_hold`` holds it to
0.7 ns at least in every CI run (0.844 ns in the CI run named under Results, extracted array,
schematic periphery).

Results
-------

All figures are from the CI run of 2026-12-26 on commit 67a8bf0 (``signoff run`` of
``signoff/alpzet.toml`` and ``signoff/alpzet_core.toml`` in ``.ci/run``, its ``spec/table.md`` and
``values.csv``). The bit cell and the array are the extracted layouts, capacitance only, and the
periphery is its schematic with estimated wire loads. The model's figures come from the error model,
which simulates the extracted cell. The self-test rows come from Icarus and from the stock OpenROAD
flow of the controller. The limits are the specification's, and rows marked as project rows are the
project's own, tighter or additional.

.. csv-table::
   :header: Row, Limit, Worst figure, Where, Source

   "read_snm, smaller lobe", "150 mV at least", "183.18 mV", "fs, 1.08 V, 110 C", "extracted cell"
   "read_snm_z, smaller lobe, 50 samples", "sigma/mean 0.1694 at most (Z 5.9)", "0.0444", "ff, 1.08 V, -20 C", "extracted cell"
   "read_snm_z_q0, q1 (project rows, 50 samples)", "sigma/mean 0.1694 at most", "0.0695, 0.0834", "fs, 1.08 V, 110 C", "extracted cell"
   "write_margin", "250 mV at least", "275.0 mV", "sf, 1.08 V, -20 C", "extracted cell, schematic driver and mux"
   "write_margin_crossings (project row)", "250 mV at least", "280.4 mV", "ss, 1.08 V, -20 C", "as write_margin"
   "write_margin_z_q0, q1 (project rows, 50 samples)", "sigma/mean 0.1694 at most", "0.0695, 0.0814", "sf, 1.08 V, -20 C", "as write_margin"
   "sense_margin_z0, z1, 30 samples", "sigma/mean 0.1694 at most", "0.0887, 0.1194", "sf, 1.08 V, -20 C", "extracted cells, schematic periphery"
   "access, 15 fF", "4 ns at most", "2.184 ns", "ss, 1.08 V, 110 C", "extracted array, schematic periphery"
   "access_stretch", "2.5 ns at most (stretch)", "2.184 ns", "ss, 1.08 V, 110 C", "as access"
   "read_high_bitline (project row)", "90 % of VDD at least", "98.3 %", "fs, 1.08 V, 110 C", "as access"
   "read_low_bitline (project row)", "50 % of VDD at least", "59.1 %", "fs, 1.08 V, 110 C", "as access"
   "write_high_bitline (project row)", "90 % of VDD at least", "92.2 %", "fs, 1.08 V, 110 C", "as access"
   "write_path_low (project row)", "-100 mV at least", "-86.3 mV", "sf, 1.08 V, -20 C", "as access"
   "precharge_off_before_wordline (project row)", "0 ns at least", "0.213 ns", "ff, 1.08 V, -20 C", "as access"
   "standby_leakage, a bit", "10 nA at most", "8.903 nA", "ff, 1.32 V, 110 C", "as access"
   "standby_leakage_mismatch (project row, each of 6 samples)", "10 nA at most", "9.696 nA (samples 9.474 to 9.696)", "ff, 1.32 V, 110 C", "as access"
   "power, 100 MHz, alternating reads and writes", "0.5 mW at most", "0.2273 mW", "tt, 1.2 V, 27 C", "as access"
   "function_typical, function: wrong bits of 512", "0", "0 at every corner", "all five corners", "as access"
   "write_close_before_data (project row)", "0 ns at least", "0.315 ns", "ff, 1.32 V, -20 C", "as access"
   "read_then_write_no_wordline (project row)", "100 mV at most", "9.8 mV", "ss, 1.08 V, 110 C", "as access"
   "dout_hold (project row)", "0.7 ns at least", "0.844 ns", "ff, 1.32 V, -20 C", "as access"
   "model_snm_agreement", "10 mV at most", "1.75 mV", "ss, 1.08 V, 110 C", "error model, butterflies of the extracted cell"
   "model_vmin_stretch", "0.85 V at most (stretch)", "0.412 V (0.338 V from the fit alone)", "ss", "error model, refined below the fit"
   "bist_bench: bench errors", "0", "0", "", "Icarus, controller RTL against the Verilog model"
   "bist_reset: unknown outputs after reset", "0", "0", "", "Icarus, controller RTL"
   "bist_route: detailed-route violations", "0", "0", "", "stock OpenROAD flow"
   "bist_setup_slow, bist_hold_slow", "0 ns at least", "4.881 ns, 0.309 ns", "slow, 1.08 V, 125 C", "stock flow, routed, extracted wires"
   "bist_setup_fast, bist_hold_fast", "0 ns at least", "5.558 ns, 0.128 ns", "fast, 1.32 V, -40 C", "stock flow, routed, extracted wires"
   "bist_derate, bist_period", "5 % at least, 10 ns at most", "5 %, 10 ns", "", "the flow's SDC"
   "alpzet_core: read_snm", "150 mV at least", "183.18 mV", "fs, 1.08 V, 110 C", "extracted cell"
   "alpzet_core: array_leakage, array_leakage_budget (project row, 5.7 nA)", "10 nA at most", "5.019 nA", "ff, 1.32 V, 110 C", "extracted array"
   "alpzet_core: drc, lvs, pex", "0 errors, match", "0 errors, both cells match", "", "both layouts"
   "alpzet_core: LU.b and wide-line spacing (``make rules``)", "20 um, 0 violations", "1.397 um, 0 violations", "", "both layouts"

The four rule rows of ``signoff/alpzet_core.toml`` stay open in ``signoff/pending`` with a reason
that starts with "tool:". signoff voids a command bench that reads no netlist, and the project's
rule script measures the drawn GDS, which no netlist describes. ``make rules`` runs that script
with ``--check`` on both drawn cells as part of ``make test`` and stands in for the four rows, so
CI fails on any violation. The run ended SIGNOFF PASS on ``signoff/alpzet.toml`` and SIGNOFF OPEN
on ``signoff/alpzet_core.toml``, open only on those four rows and on the three leakage rows of the
column mux, write driver and sense amplifier, which come with the drawn bit slice.

The four planted faults were each caught in the same run. A write-driver footer made too narrow
fails write_margin, a pull-up contact left out of the drawn cell fails LVS, a bit cell pull-down
drawn and netlisted at 0.20 um fails read_snm, and a word counter of the self-test controller that
counts up in the descending elements fails bist_bench.

Standby current
---------------

Standby current is taken with CE and CLK low and the cells holding a checkerboard, at ff, 1.32 V
and 110 C, where leakage is highest.

.. list-table::
   :header-rows: 1

   * - Case
     - A bit
     - Whole macro
     - Source
   * - nominal devices
     - 8.903 nA
     - 2.279 uA
     - extracted array, schematic periphery
   * - 6 mismatch samples, fixed seeds
     - 9.474 to 9.696 nA
     - 2.425 to 2.482 uA
     - as nominal
   * - 20 mismatch samples, fixed seeds, outside CI (``signoff sim`` on commit 5632bdb)
     - 9.330 to 9.928 nA
     - 2.388 to 2.542 uA
     - as nominal
   * - array alone, nominal devices
     - 5.019 nA
     - 1.285 uA
     - extracted array

The samples draw the kit's device mismatch with fixed seeds. The specification's 10 nA a bit holds
on every sample.

Area
----

.. list-table::
   :header-rows: 1

   * - Item
     - Size
     - Area
   * - bit cell pitch
     - 3.63 x 1.28 um
     - 4.65 um2
   * - bit cell bounding box, with the shared edge shapes
     - 4.12 x 2.20 um
     - 9.06 um2
   * - 16 x 16 array
     - 58.57 x 21.64 um
     - 1267.5 um2, 4.95 um2 a bit
   * - self-test controller, placed and routed
     - 131.74 x 131.74 um
     - die 17,356 um2, 4554 um2 of cells (283, filler left out)

The cell and the array are drawn under the kit's ordinary logic rules with no SRAM marker. The
bounding box and the array's size are the lvs figures of the CI run. The periphery (decoder, column circuits, sense
amplifiers, delay and control) is not drawn, so the macro has no outline yet and its area is not
given. The controller's size is from the stock flow in the same run at 40 % core utilisation.

.. figure:: alpzet_bitcell.png

   The drawn bit cell (``make plots``, from the GDS that ``make layout`` writes).

.. figure:: alpzet_array.png

   The drawn 16 x 16 array, with bitlines, wordlines and supplies labelled on its edges.

Characteristics
---------------

.. figure:: alpzet_butterfly.png

   Read butterflies of the extracted cell at 1.08 V at tt (27 C) and fs (110 C), with the largest
   square of the smaller lobe. Drawn by ``doc/plot_butterfly.py`` from ``signoff sim
   signoff/alpzet.toml snm --corner tt,fs --at vdd=1.08`` on commit 4233d36.

.. figure:: alpzet_snm_supply.png

   Read SNM of the extracted cell's smaller lobe from 0.8 to 1.32 V at tt and ss, with the error
   model's line through 0.9 and 1.32 V. Drawn by ``doc/plot_snm_supply.py`` from the snm bench on
   commit 4233d36.

.. figure:: alpzet_z_supply.png

   Z (SNM over its sigma) of the extracted cell at ss from the error model, with VMIN where Z falls
   to 5.61 for 10^8 bits. The line through 0.9 and 1.32 V gives 0.338 V. Refined with butterflies,
   one-sigma steps and 32 samples below the fitted range, the model gives 0.412 V. From the fit and
   refined, the other corners give 0.360 and 0.437 V at tt, 0.341 and 0.442 V at ff, 0.302 and
   0.219 V at sf, and 0.400 and 0.547 V at fs, from runs of the model bench at each corner on the
   same commit. The squares are the mean over sigma
   of each lobe in 50-sample snm runs at 0.45, 0.50 and 0.60 V, whose sigma of 15 to 17 mV is that
   of their fixed seeds' draws. Drawn by ``doc/plot_z_supply.py`` from ``signoff sim
   signoff/alpzet.toml model --corner ss`` and ``signoff sim signoff/alpzet.toml snm --corner ss
   --samples 50 --at vdd=0.45,0.5,0.6``, both on commit fe4767d.

.. figure:: alpzet_waveforms.png

   A read of word 30 (CLK to DOUT0 1.66 ns) and the write of 0 to bit 0 of word 30 that flips its
   cell, from the access bench's own deck at tt, 1.08 V, 27 C, with the extracted array and the
   schematic periphery. Drawn by ``doc/plot_waveforms.py``, which runs the deck again with the
   cell nodes saved, on commit 4233d36.

Self-test controller
--------------------

``alpzet_bist`` (rtl/alpzet_bist.sv) runs March C- on the macro at the macro's clock and reports
whether every read returned what was written. It sits beside the macro, drives its CE, WE, ADDR and
DIN, and reads its DOUT. The macro's CLK must be taken from the controller's clock tree, since the
controller's SDC counts the macro's window from the mean clock arrival at its registers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the macro's clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - high at a rising edge while the controller is idle or finished starts a test
   * - done
     - output
     - high once the last read has been compared, until the next start or reset
   * - fail
     - output
     - high from the first wrong read until the next start or reset
   * - CE, WE, ADDR[4:0], DIN[7:0]
     - output
     - to the macro's pins of the same name
   * - DOUT[7:0]
     - input
     - from the macro's DOUT

After reset every output is low. A start clears done and fail and runs the six March C- elements
over the 32 words once on each data background. The write of "1" in an element writes the
complement of the background.

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations a word
   * - 0
     - ascending
     - write 0
   * - 1
     - ascending
     - read 0, write 1
   * - 2
     - ascending
     - read 1, write 0
   * - 3
     - descending
     - read 0, write 1
   * - 4
     - descending
     - read 1, write 0
   * - 5
     - ascending
     - read 0

The backgrounds are 0x00, 0x55, 0x33 and 0x0F in that order. The solid background finds stuck-at,
transition, coupling and decoder faults between words, and the three others put each pair of bits
of a word at opposite values in both directions, so that a short between two bits of DIN or of
DOUT is seen. One operation is issued each cycle, 320 a background and 1,280 in all. done rises two
cycles after the macro has taken the last operation, 1,283 cycles after the edge that takes start.

Every output to the macro comes from a register on clk, so it changes only after the edge. A read
taken by the macro at one edge is compared at the next, with the full cycle for the macro's 4 ns
access. The flow's SDC states the macro's window against the mean clock arrival at the registers:
an output delay of 0.8 ns (setup) and -0.4 ns (hold) on CE, WE, ADDR and DIN, and an input delay of
4.0 ns (valid) and 0.7 ns (held) on DOUT. The slacks in the results table therefore show that the
controller meets the macro's setup and hold at both corners with a 5 % derate.

Verification
~~~~~~~~~~~~

The bench (tb/bist_tb.sv) runs the controller against the Verilog model in Icarus, with the
controller's outputs reaching the model 1 ns after CLK as routed wires would. It compares each
operation with a March C- reference at the edge where the macro takes it, so a controller that
passes a clean memory with a wrong sequence still fails. It injects each fault from the bench, by
hierarchical references into the model's storage or by force on its pins. The controller must
raise fail for each fault that March C- detects and keep it low on the clean model, and
``bist.errors`` counts every case against its expectation together with any sequence mismatch or
unknown compared value.

.. csv-table::
   :header: Fault, Cases, Detected

   "stuck-at 0 and 1", "2", "yes"
   "transition, no rise and no fall", "2", "yes"
   "idempotent coupling, rising and falling aggressor below and above the victim, to 0 and 1", "8", "yes"
   "address decoder, a write also reaching another word, an address reaching the wrong word", "2", "yes"
   "DIN[0] bridged to DIN[1], as AND and as OR", "2", "yes"
   "DOUT[3] bridged to DOUT[4] as AND, DOUT[6] to DOUT[7] as OR", "2", "yes"
   "stuck-open cell in the first word of an element", "1", "yes"
   "data retention, a stored 1 lost 100,000 cycles after its write", "1", "no, listed miss"
   "deceptive read, a read that returns the right value and flips the cell", "1", "no, listed miss"
   "stuck-open cell in a word inside an element", "1", "no, listed miss"
   "the macro's inputs arriving 9.5 ns after CLK (setup) and 0.2 ns after it (hold)", "2", "the model's violations and unknown DOUT"

The three misses are faults that March C- cannot see and stay in the bench as listed misses. It has
no wait element for retention, a deceptive read is written over before the word is read again, and
a stuck-open cell inside an element returns the previous read, which held the same data. In the two
timing cases the model must count violations and the controller must compare unknown data. The
controller's compare leaves fail low on an unknown DOUT in simulation, so the bench judges those
cases by the unknown compares, and a clean case must have neither a violation nor an unknown
compare. The bench
also runs a test after a failed one without a reset, and the reset test (tb/bist_reset_tb.sv)
samples every output after a reset at power-up and after one in the middle of a test, and counts
any unknown. In the CI run the bench ran 26 cases with 0 errors, and the reset
test took 92 samples with 0 unknown outputs.

The flow (``make flow``, flow/run.sh) runs the kit's stock OpenROAD flow from synthesis with Yosys
to detailed routing at a 10 ns clock, with both standard-cell corners repaired. It then extracts
the routed wires, scales their capacitance up 12 % at the slow corner and down 12 % at the fast
one, and times each corner alone with the flow's SDC.

Verilog model
-------------

``alpzet`` (rtl/alpzet.v) is a behavioural model of the macro for system simulation, with the
pins of the Ports table. It is not synthesisable. Defining ``USE_POWER_PINS`` adds VDD and VSS as
inout ports.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - DOUT_CHANGE_NS
     - 0.7
     - DOUT goes unknown this long after a read's CLK edge
   * - DOUT_VALID_NS
     - 4.0
     - the read data reaches DOUT this long after the edge
   * - SETUP_NS
     - 0.8
     - CE, WE, ADDR and DIN setup before CLK rising
   * - HOLD_NS
     - 0.4
     - CE, WE, ADDR and DIN hold after CLK rising

A rising CLK with CE high writes DIN to the addressed word when WE is high, and reads it when WE is
low. DOUT is unknown from DOUT_CHANGE_NS to DOUT_VALID_NS after a read's edge, and holds its value
through writes and standby. Every word starts unknown, so a read of a word never written returns
unknown data. An unknown address on a write leaves every word unknown, and an unknown CE or WE
leaves the addressed word (every word, with an unknown address) and DOUT unknown.

The model times every change of CE, WE, ADDR and DIN against CLK rising. A change inside the setup
or hold window spoils the access that it could affect, as an unknown value of that input would. CE
counts at every edge, WE and ADDR while CE is high, and DIN on a write. A spoiled write leaves the
addressed word unknown, or every word if the address moved, and a spoiled read leaves DOUT unknown
until the next read. The model counts each violation in ``timing_violations`` and prints the first
four.
