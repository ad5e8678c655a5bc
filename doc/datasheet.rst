=====================================
hodpulse 4.0 GHz clock multiplier
=====================================

1. Description
==============

hodpulse multiplies a 125 MHz reference by 32 for the transmitter of a
serial-link PHY on SKY130 at 1.8 V. An LC oscillator is realigned at every
reference edge by a pulse that closes an NMOS switch across its tank, so its
phase follows the reference with an injection bandwidth near fREF/10. A
bang-bang frequency-tracking loop (FTL) holds the free-running frequency on
32 × fREF through a fine array based on capacitive degeneration, and a 6-bit
MIM bank covers process and temperature.

Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. No figure comes from an
extracted layout yet, and the phase-domain model is not built yet.

2. Pins
=======

The top level spice/hodpulse.spice has the pins listed below. The logic's
pins connect to the control logic (rtl/hodpulse_logic.sv).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ref
     - in
     - reference clock, 121.9 to 128.1 MHz, CMOS levels, from 50 Ω
   * - tankp, tankn
     - inout
     - tank pads to the off-chip coil, whose centre tap is at vdd
   * - outp, outn
     - out
     - CML output, 50 fF load on each side
   * - clk_logic
     - out
     - reference divided by 2, clock of the logic
   * - early
     - out
     - bang-bang detector decision, 1 when div32r leads the strobe
   * - phase0 … phase8
     - out
     - divider phase code (eight Johnson bits and d2), one snapshot
   * - band0 … band5
     - in
     - band bank code, a higher code adds capacitance
   * - fine0 … fine63
     - in
     - fine array, thermometer coded, a set bit adds capacitance
   * - gain0 … gain3
     - in
     - fine pair tail current trim, about 7 % a code
   * - trim0 … trim3
     - in
     - strobe delay trim
   * - width0, width1
     - in
     - injection pulse width trim, a higher code narrows the bandwidth
   * - inj_en
     - in
     - injection enable
   * - div_rst
     - in
     - divider reset, released on a reference edge
   * - vdd, vss
     - supply
     - 1.8 V ± 5 %

3. Blocks and budgets
=====================

Each block was designed against the budget of the architecture. The table
gives the budget, the schematic figure from the block's own testbench at the
typical corner (tt, 1.8 V, 27 °C) and the margin it keeps. Power is the
mean supply power in the block's testbench.

.. list-table::
   :header-rows: 1
   :widths: 14 28 30 28

   * - Block
     - Budget
     - Schematic, tt (testbench)
     - Margin and misses
   * - bias
     - 0.5 mW, 4-bit gain trim of about 10 % in gm² a code
     - 0.46 mW with 50.9 µA on each output, ib_fine 22.0 / 50.9 / 76.0 µA at
       gain 0 / 8 / 15 (dco_bias)
     - 8 % on power at gain 8; over budget at gain 15 (0.51 mW) and at fast
       (0.50 to 0.55 mW)
   * - dco_core with fine_pair
     - 10.5 mW, 0.5 to 1.0 V differential peak, start-up margin 2 at slow
     - 9.50 mW, 0.82 to 0.90 V at band 32, start-up margin 2.7 (dco,
       dco_margin, first fine_pair cut)
     - 10 % on power; amplitude reaches 1.08 to 1.17 V at band 0 and 1.05 V
       at fast, over the window; start-up margin 2.0 at slow and 3.7 GHz
   * - band_bank
     - 3.66 to 4.34 GHz, largest step 14 MHz at slow
     - 3.635 to 4.345 GHz over band and fine codes, steps 12.1 to 13.1 MHz
       near 4.0 GHz (dco)
     - step 14.4 MHz at slow, 3 % over; the tank moves -5.8 % at slow and
       +6.3 % at fast against ±4.5 % planned
   * - fine_pair
     - fine range 21 to 30 MHz, step 330 to 480 kHz equal within 5 %
     - 28.1 MHz, steps 399 to 455 kHz, monotonic (fine_pair, PMOS
       varactors, gain 8)
     - steps spread -9 % to +4 %; 23.6 MHz and a 255 kHz first step at slow,
       34.2 MHz and 544 kHz steps at fast before any gain trim
   * - ref_rx and injector
     - 1.0 mW with bbpd, β 0.19 to 0.45 (0.32 centre)
     - 0.30 mW, β 0.41 at width 0 (10.4 MHz), pulse 73 ps (injector,
       stand-in oscillator)
     - β 0.31 at slow and 0.42 at fast, inside 4 to 12.5 MHz at width 0 only;
       the pulse pulls the tank by -5.5 MHz, which the FTL must take up
   * - div2
     - 2.5 mW, 25 fF on each tank node, works at 0.5 V at slow
     - 2.14 mW, 5.3 fF and 67 kΩ on each tank node (div_chain)
     - 14 % on power; at slow with 0.5 V it divides at 3.9 and 4.0 GHz but not
       at 4.4 GHz
   * - div16
     - 1.5 mW
     - 1.94 mW, phase code 0 to 31 in every passing run (div_chain)
     - 29 % over budget at tt, 2.25 mW at fast
   * - bbpd
     - with ref_rx and injector 1.0 mW, strobe trim about 2 ps a step
     - 0.125 mW, trim 1.7 to 1.8 ps a step over 26 ps, sampler time constant
       about 30 ps (bbpd, bbpd_meta)
     - the strobe replica matches the pulse and divider path at tt but is
       35 ps early at fast and 95 ps early at slow, beyond the trim
   * - out_buffer
     - 2.5 mW, 30 fF on each tank node
     - 2.22 mW, 0.88 to 0.96 V differential swing into 50 fF, rise 42 ps,
       18 fF on each tank node (out_buffer)
     - 11 % on power, 40 % on load

The sum of the analog blocks' testbench figures at tt is about 16.7 mW
against the 18.5 mW that the analog blocks share. The logic's power from the
flow report is not available yet.

4. Closed loop
==============

The loop bench (bench/loop.py) measures the tuning near the lock code at the
corner, places the reference so that the tank reaches its first pulse about
50 ps from lock, presets the codes 4 fine codes above the expected lock code
and runs 1.2 us with the logic in d_cosim, lock count 16 and a 20 ps
reference phase step at 0.5 us. Lock is judged over the last 50 reference
cycles. The table gives the runs at tt, each with the groups of blocks on
transistors and the rest on behavioural stand-ins (schematic, development
runs, doc/notes/loop-swaps.md).

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Locked
     - Worst phase error
     - β (bandwidth)
     - Reference spur
     - Pull taken up by the FTL
   * - bias, dco_core, band_bank
     - yes
     - 4.6 ps
     - 0.53 (15.0 MHz)
     - -43.4 dBc
     - -0.9 MHz
   * - and ref_rx, injector
     - yes
     - 1.6 ps
     - 0.52 (14.6 MHz)
     - -25.4 dBc
     - 6.8 MHz
   * - and div2, div16
     - yes
     - 2.1 ps
     - 0.51 (14.2 MHz)
     - -25.4 dBc
     - 6.8 MHz
   * - and bbpd, out_buffer (all but fine_pair)
     - yes
     - 8.5 ps
     - 0.34 (8.2 MHz)
     - -29.3 dBc
     - 4.3 MHz
   * - all blocks
     - yes
     - 5.8 ps
     - 0.32 (7.6 MHz)
     - -28.7 dBc
     - 4.2 MHz

β is the fraction of the reference step that each pulse removes, and the
bandwidth is -ln(1-β)·fREF/2π. With the behavioural detector, whose replica
was moved onto the path, β is 0.51 to 0.53 (14 to 15 MHz, above the 12.5 MHz
limit). With the transistor detector the strobe offset holds the tank 5 to
8 ps from the pulse centre and β falls to 0.32 to 0.34. The model row that
judges the bandwidth is not built yet. With every block on transistors the loop at tt settled with a mean
frequency 7.2 ppm from 32 × fREF, 16.6 mW of analog supply power, a 0.65 V
differential amplitude and a strobe offset of 34 ps that the trim could not
take up; the run took 109 minutes of CPU, 96 of them in the loop run. The
figure below is its lock transient (bench/loop.py --corner tt, schematic): phase error against the pulse centre for each reference cycle,
and the fine code with the logic's lock flag.

.. image:: lock_transient_tt.png

The reference spur misses the -40 dBc limit because every injection pulse
delays the tank by about 13.6 ps, which the FTL takes up as a frequency
offset (doc/notes/loop-pull-spur.md). The whole transistor loop is not a
sign-off bench yet, because it costs over an hour of CPU a corner
(doc/notes/loop-run-cost.md).

5. Open items
=============

Every row of the specification that is not met, and every part not built
yet, is listed in signoff/pending with its reason.
