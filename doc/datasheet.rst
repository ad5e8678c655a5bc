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
     - 0.135 mW, trim 1.63 to 1.67 ps a step over 24.6 ps, sampler time
       constant about 30 ps (bbpd, bbpd_meta)
     - the replica's fixed load (54 fF) puts the strobe on the loop's aim
       near the null at tt (0.4 ps left after trim); at fast the offset is
       23 ps beyond the trim, and the replica does not track the path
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

The loop bench (bench/loop.py, the loop bench of sign-off) runs two runs at
each corner in place of a whole transistor loop, which cost 96 minutes of
CPU for 1.2 us at tt (doc/notes/loop-two-run.md). It first runs the tuning
deck of the whole top level on transistors, fits behavioural stand-ins of
the oscillator and dividers to it (frequency within 20 ppm, fine step and
amplitude within 5 %, div32r's place on the tank within 3 ps), and measures
the StrongARM's balance point. A hold run on transistors (injection on, the
reference at the free-running frequency over 32) gives the pulse and strobe
delays and the pulse's null, the place late of the pulse centre at which the
tank is held. The stand-in core has no null of its own, so its free
frequency is raised until it is held at the transistors' null, and the loop
is aimed 8 ps early of that null, inside the coupled switch's hold range
(doc/notes/loop-null-aim.md). The settling
run (stand-ins for the oscillator and dividers, every other block on
transistors, logic in d_cosim, lock count 16) starts 2 LSB fast and 40 ps
early of that aim and runs 1.0 us. Lock is a phase error within ±12.5 ps of
the aim and a mean frequency within 10 ppm over its last 50 reference
cycles, with lock asserted by the logic throughout. The transistor run (every block on
transistors, logic in d_cosim) starts in lock from the settled codes, runs
six steady reference cycles and then six after a 20 ps reference step. It
passes when every steady cycle holds 32 tank cycles and one div32r edge
within ±12.5 ps, and the step is corrected with the right sign. The table
gives the figures of the development runs at each corner (schematic,
bench/loop.py --corner, runs loop_tt5, loop_slow4 and loop_fast4).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - Band, fine step near lock
     - 35, 481 kHz
     - 15, 429 kHz
     - 61, 541 kHz
   * - Null, late of the pulse centre (hold run on transistors)
     - 22.3 ps
     - none, the tank slips
     - 18.6 ps
   * - Stand-in frequency raised to hold it at the null
     - 382 ppm
     - no run
     - 399 ppm
   * - Sampler balance, strobe offset left after trim
     - 42.0 ps, -0.4 ps
     - no run
     - 22.2 ps, 23.3 ps
   * - Settling run: worst phase error, frequency error
     - 4.1 ps, -0.6 ppm
     - no run
     - 13.5 ps, 3.8 ppm
   * - Settling run: lock asserted, locked
     - yes, yes
     - no run
     - yes, no
   * - Settling run: settled code less the code for 32 × fREF, place from
       the null
     - -0.36 LSB, 5.5 ps early
     - no run
     - -8.6 LSB, 24.9 ps early
   * - Transistor run: tank cycles and div32r edges a cycle
     - 32 and 1
     - no run
     - 32 and 1
   * - Transistor run: worst steady phase error, place from the null
     - 6.5 ps, 3.6 ps early
     - no run
     - 17.7 ps, 18.7 ps early
   * - Transistor run: step sign, β (bandwidth)
     - right, 0.49 (13.3 MHz)
     - no run
     - right, no decay to fit
   * - Reference spur (transistor run)
     - -43.5 dBc
     - no run
     - -27.5 dBc
   * - Analog power, DCO amplitude (transistor run)
     - 16.6 mW, 0.66 V
     - no run
     - 18.0 mW, 0.61 V
   * - CPU: settling run, transistor run, whole bench
     - 8.3, 4.2, 26 min
     - none, none, 7.5 min
     - 8.9, 4.3, 27 min
   * - loop.locked
     - 1
     - 0
     - 0

The figure below is the settling run's lock transient at tt (loop_tt5): the
phase error against the aim, 8 ps early of the null, for each reference
cycle, the fine code and the logic's lock flag.

.. image:: lock_transient_tt.png

At tt the tank settles within 6 ps of the null, the fine code within 0.4 LSB
of the code for 32 × fREF, and the spur is -43.5 dBc, against -26.5 dBc when
the bench aimed the tank at the pulse centre. At slow the coupled switch has
no null, so the loop cannot be aimed and is not run, and div16's sampling
clock also fails near 4.0 GHz there (divider coherence 0.69,
doc/notes/div-slow-4ghz.md). At fast the strobe replica misses the aim by
23.3 ps more than the 4-bit trim reaches, so the loop settles 25 ps early of
the null, every pulse corrects several picoseconds and the spur is
-27.5 dBc. β from the step at tt is 0.49, above the 0.45 that 12.5 MHz
allows. The analog power is the mean supply power of the transistor run over
its steady cycles, without the logic.

5. Start-up
===========

After a start the logic steps through SETTLE, GAIN, BAND, ALIGN, ACQUIRE and
TRACK to LOCKED without injection until TRACK: it counts the fine range at
band 32 and sets the gain trim from it, searches the band by frequency count
and sets the starting fine code from a final count, releases div16 on a
reference edge, and locks a bang-bang PLL without injection to find the
free-running lock code. Strobe calibration then runs once, in LOCKED, and
freezes the trim. rtl/README.md gives the rules, the register map and the
failure codes.

The table below gives the cold start of the logic (RTL in Icarus) closed
around the unit tests' own start-up model, an ideal tank with β 0.32 and
bands from 3.64 to 4.38 GHz (make logic-test, tests/logic/test_sequence.py).
These are figures of the logic, not of the phase-domain model fitted to the
benches, which the cold start row needs and which is not built yet.

.. list-table::
   :header-rows: 1

   * - Case
     - Cold start, to LOCKED
     - Limit
   * - 125 MHz
     - 17.8 us (1110 logic cycles)
     - 20 us
   * - 121.9 and 128.1 MHz
     - 18.4 and 17.3 us
     - 20 us
   * - worst of the target across one band step and the divider's phase over 8 ns
     - 18.7 us
     - 20 us

Calibration after lock takes a further 5.2 to 9.4 us in those cases and ends
with less than 0.5 LSB between the tracked code and ACQUIRE's at β 0.19 and
0.45 and trim steps of 0.74 and 2 ps. ACQUIRE takes 3.2 to 4.4 us against a
plan of 2.5 us (doc/notes/sequencer-acquire-time.md).

6. Open items
=============

Every row of the specification that is not met, and every part not built
yet, is listed in signoff/pending with its reason.
