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
