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
   * - CLK rising to DOUT
     - 4 ns at most
     - 1.08 V, worst corner, 15 fF load

The function bench applies every input only in the setup and hold window and inverts it outside,
at every corner, with 100 ps edges through a two-inverter driver.

Results
-------

All figures are from the CI run of 2026-12-26 on commit 47642e0 (``signoff run`` of
``signoff/alpzet.toml`` and ``signoff/alpzet_core.toml``). The bit cell and the array are the
extracted layouts, capacitance only, and the periphery is its schematic with estimated wire loads.
The model's figures come from the error model on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst figure
     - Where
   * - CLK rising to DOUT, 15 fF
     - 4 ns at most
     - 2.184 ns
     - ss, 1.08 V, 110 C
   * - read SNM, smaller lobe
     - 150 mV at least
     - 183.2 mV
     - fs, 1.08 V, 110 C
   * - read SNM sigma/mean, each lobe, 50 samples
     - 0.1694 at most (Z 5.9)
     - 0.0834
     - fs, 1.08 V, 110 C
   * - write margin
     - 250 mV at least
     - 275.0 mV
     - sf, 1.08 V, -20 C
   * - write margin sigma/mean, each direction, 50 samples
     - 0.1694 at most (Z 5.9)
     - 0.0814
     - sf, 1.08 V, -20 C
   * - sense margin sigma/mean, 30 samples
     - 0.1694 at most (Z 5.9)
     - 0.1187
     - sf, 1.08 V, -20 C
   * - lowest read bitline, share of VDD
     - 50 % at least
     - 59.1 %
     - fs, 1.08 V, 110 C
   * - standby current a bit, nominal devices
     - 10 nA at most
     - 8.903 nA
     - ff, 1.32 V, 110 C
   * - standby current a bit, each of 6 mismatch samples
     - 10 nA at most
     - 9.696 nA
     - ff, 1.32 V, 110 C
   * - standby current a bit, array alone
     - 5.7 nA at most
     - 5.019 nA
     - ff, 1.32 V, 110 C
   * - power, 100 MHz, alternating reads and writes
     - 0.5 mW at most
     - 0.227 mW
     - tt, 1.2 V, 27 C
   * - wrong bits of 512, checkerboard and inverse
     - 0
     - 0
     - every corner
   * - model SNM at 1.08 V against the transistors
     - 10 mV at most
     - 1.75 mV
     - ss, 1.08 V, 110 C
   * - model VMIN (stretch)
     - 0.85 V at most
     - 0.338 V
     - ss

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

The cell is drawn under the kit's ordinary logic rules with no SRAM marker (``doc/alpzet_bitcell.png``,
``doc/alpzet_array.png``). The periphery is not drawn yet.
