=====================================
hodpulse 4.0 GHz clock multiplier
=====================================

1. Description
==============

hodpulse multiplies a 125 MHz reference by 32 for the transmitter of a
serial-link PHY on SKY130 at 1.8 V. An LC oscillator is realigned at every
reference edge by a pulse that closes a native NMOS switch straight across
its tank, so its phase follows the reference with an injection bandwidth near
fREF/10. A bang-bang frequency-tracking loop (FTL) holds the free-running
frequency on 32 × fREF through a fine array based on capacitive
degeneration, and a 6-bit MIM bank covers process and temperature.

A regulator (tap_reg) holds the coil's centre tap at 0.64 of vdd, and both
cross-coupled pairs sit on tail current sources, so the tank rests near
1.15 V. At that level the degenerated pair fits under the tank's trough, and
the switch's gate drive at the zero crossing follows vdd alone. div2 and
out_buffer take the tank through MIM capacitors, so their operating points
do not depend on the tank's level.

Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. Development runs are named by
their folder under build/dev/. No figure comes from an extracted layout yet,
and the phase-domain model is not built yet.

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
     - tank pads to the off-chip coil
   * - ct
     - out
     - centre tap of the coil, held at 0.64 of vdd (1.09 to 1.21 V) by
       tap_reg, with 50 pF of MIM decoupling on chip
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
     - injection pulse width trim, 0 after reset; a higher code widens the
       pulse and narrows the bandwidth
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
mean supply power in the block's testbench. A figure marked as from the
earlier cells was measured with the coil's centre tap at vdd and the
coupled switch, and has not been run on the cells of the tank at 1.15 V.

.. list-table::
   :header-rows: 1
   :widths: 14 28 30 28

   * - Block
     - Budget
     - Schematic, tt (testbench, run)
     - Margin and misses
   * - bias
     - 0.6 mW with tap_reg's amplifier, core current within 1.4 to 1 over
       the corners and crossings, 4-bit gain trim of about 10 % in gm² a
       code
     - 0.506 mW, ib_core 50.85 µA, ib_tap 25.40 µA, ib_fine 21.94 / 75.89 µA
       at gain 0 / 15 (dco_bias, bias3/dco_bias_tt)
     - spread 1.359 to 1; tap_reg's amplifier was not measured apart, so the
       shared 0.6 mW is not checked; 0.555 mW at ff 125 °C 1.71 V
   * - tap_reg
     - ct at 0.64 of vdd (1.09 to 1.21 V), pass device 0.1 V over
       saturation at slow, reference low-passed well below fREF/10,
       compensation that does not rest on the tails' load
     - ct 1.156 V against 1.152 V, pass device 0.426 V over saturation,
       settles within 57 ns of a full gain step, sidebands -46.2 / -50.5 dBc
       for 20 mV on vdd at 62.5 / 125 MHz, pushing 44 MHz/V (tap_reg,
       core/final/tap_reg_tt)
     - pass device 0.344 V over saturation at slow and 0.293 V at
       ff 125 °C 1.71 V; ct 2.6 to 9.1 mV above its target; sideband
       -40.3 dBc at ss -40 °C 1.71 V; the amplifier's offset (mismatch) not
       run
   * - dco_core with fine_pair
     - 10.5 mW, 0.5 to 1.1 V differential peak, trough 0.5 V or more, pair
       A's tail 0.1 V over saturation, start-up margin 2 at slow and at
       ss -40 °C 1.71 V
     - 9.38 mW with the bias and tap_reg, 0.815 V at band 32, trough
       0.745 V, pair A's tail 0.299 V over saturation at its lowest,
       start-up margin 2.96 (dco, dco_margin, me/b2_dco_tt)
     - about 15 % on power against the 11.1 mW of the core, bias and
       tap_reg; amplitude 0.607 to 0.923 V over the corners and crossings,
       trough 0.639 V or more, pair A's tail 0.168 V at slow, start-up
       margin 2.14 at slow; band 32 and gain 8 only
   * - band_bank
     - 3.64 to 4.38 GHz at tt, largest step 15 MHz at slow
     - 3.632 to 4.388 GHz over band and fine codes at GAIN's code, band
       steps 9.0 to 15.0 MHz, the tank within 100 kHz 7.5 ns after
       band 31 to 32 (tune, tune10_tt; band bank note)
     - the largest step among the bands that meet 3.90 to 4.10 GHz is
       14.9 MHz at slow, 0.1 MHz inside; band 63 at fine 63 reaches
       3.873 GHz at fast, 27 MHz below 3.90 GHz; bit 5 needs 26 ns after it
       opens for 100 kHz
   * - fine_pair
     - fine range 23 to 28 MHz at every corner after GAIN, steps 480 kHz
       or less and monotonic at every corner and equal within 5 % at tt,
       tails 0.15 V over saturation at gains 0, 8 and 15
     - 26.32 MHz at gain 8, all 64 steps 398.0 to 415.2 kHz, 3.2 % about
       their mean (fine, fine16_tt)
     - largest step 445.9 kHz at ss -40 °C 1.71 V and 426.3 kHz at slow,
       34 and 54 kHz inside 480 kHz; GAIN ends at 14 of 15 at ss -40 °C
       1.71 V; tail headroom from the earlier array (fine pair ends)
   * - ref_rx and injector
     - 1.0 mW with bbpd, β 0.19 to 0.45 (0.32 centre), drive 0.15 V or
       more, null inside the pulse, 0.7 ps of disturbance at the null
     - β 0.308 (7.21 MHz) at width code 0, the code after reset, drive
       0.767 V, pulse 74.8 ps, null +0.7 ps, spur at the null -51.1 dBc,
       0.24 mW for ref_rx and the injector (injection_beta,
       inj_reset/tt)
     - β 0.206 (4.26 MHz) at slow, 0.26 MHz above 4 MHz, and 0.408
       (10.90 MHz) at fast; the spur at the null is 0.97 ps of correction
       at fast against 0.7 ps; -45.3 dBc at ss -40 °C 1.71 V on the
       earlier band bank
   * - div2
     - 2.5 mW, 25 fF on each tank node, divides from 0.5 V at slow
     - 2.23 mW, 10.5 fF on each tank node, divides at 3.9 to 4.1 GHz from
       0.5 and 1.1 V (div_chain, div/div_chain_tt)
     - 11 % on power, 58 % on load; at ss -40 °C 1.71 V it stops above
       3.9 GHz; driven from a sine source with an ideal 50 µA on ib_div
   * - div16
     - 1.5 mW
     - 1.94 mW, phase code 0 to 31 in every passing run (div_chain), from
       the earlier cells
     - 29 % over budget at tt, 2.25 mW at fast; behind the new div2 the
       phase code errs at slow and 4.1 GHz, and div32r never rises at
       ss -40 °C 1.71 V
   * - bbpd
     - with ref_rx and injector 1.0 mW, strobe trim about 2 ps a step,
       strobe within ±20 ps of div32r before trim
     - strobe 819.8 / 835.1 / 847.6 ps after ref_clk at trim 0 / 8 / 15,
       1.85 ps a step, with the fixed load of 16 fF (bbpd, me/rep); 0.135 mW
       and a sampler time constant of about 30 ps from the earlier cells
     - the fixed load was re-centred at tt for the native switch, moving the
       strobe 30.6 ps earlier at code 8; the corners were not run with it,
       and the replica does not copy div16's clock chain, so it does not
       track the path over the corners
   * - out_buffer
     - 2.5 mW, 30 fF on each tank node
     - 2.17 mW at rest, 0.900 / 0.998 V differential swing into 50 fF from
       0.5 / 1.1 V of tank amplitude, rise 41.6 / 32.3 ps, 27.0 fF on each
       tank node (out_buffer, div/out_buffer_tt)
     - 13 % on power and 10 % on load at tt; 2.27 mW at fast, 27.7 fF at
       ss -40 °C 1.71 V; swing 0.788 V at its lowest

The sum of the analog blocks' testbench figures at tt is about 16.2 mW
against the 18.6 mW that the analog blocks share. It adds the 9.38 mW of
the dco testbench, which includes the bias and tap_reg, to 2.23 mW for div2
and 2.17 mW for out_buffer, with 2.38 mW for div16, ref_rx with the
injector and bbpd taken from the earlier cells. The logic's power from the
flow report is not available yet.

3.1 Bias
--------

The table gives the outputs of the dco_bias testbench (schematic) at each
corner and crossing, read 2.5 to 3 µs after a 1 µs supply ramp. The start
time is when ib_core passes 25 µA. The runs are bias3/dco_bias_CORNER, and
ib_fine at gains 0 and 15 comes from bias3/gain0 and bias3/gain15.

.. list-table::
   :header-rows: 1

   * - Corner
     - ib_core
     - ib_tap
     - ib_fine, gain 0 / 15
     - Power
     - Start
   * - tt
     - 50.85 µA
     - 25.40 µA
     - 21.94 / 75.89 µA
     - 0.506 mW
     - 0.81 µs
   * - slow
     - 51.48 µA
     - 25.69 µA
     - 22.19 / 76.42 µA
     - 0.486 mW
     - 0.74 µs
   * - fast
     - 50.97 µA
     - 25.51 µA
     - 22.03 / 76.42 µA
     - 0.534 mW
     - 0.88 µs
   * - ss -40 °C 1.71 V
     - 43.19 µA
     - 21.54 µA
     - 18.57 / 63.15 µA
     - 0.409 mW
     - 1.00 µs
   * - ff 125 °C 1.71 V
     - 58.72 µA
     - 29.38 µA
     - 25.43 / 87.69 µA
     - 0.555 mW
     - 0.69 µs

The multiplier also starts at every point with a supply ramp of 100 ns or
2 µs. Other gain codes and mismatch were not run.

3.2 Centre-tap regulator
------------------------

The table gives the tap_reg testbench (schematic, bench/tap_reg.py, runs
core/final/tap_reg_CORNER). Its tones case puts 20 mV on vdd at 62.5 and
125 MHz, and the sidebands are the first sidebands of the free-running
tank's frequency deviation at each tone. The pass margin is the pass
device's drain-source voltage over saturation at gain 8 and 15. Settling is
to within 2 mV of the final level after a step of the gain code between 0
and 15, in each direction.

.. list-table::
   :header-rows: 1

   * - Corner
     - ct, target
     - Pass margin, gain 8 / 15
     - Settling, gain 0 to 15 / 15 to 0, larger overshoot
     - Sidebands, 62.5 / 125 MHz
     - Pushing of ct
   * - tt
     - 1.156 V, 1.152 V
     - 0.426 / 0.413 V
     - 57 / 57 ns, 10.6 mV
     - -46.2 / -50.5 dBc
     - 44 MHz/V
   * - slow
     - 1.099 V, 1.094 V
     - 0.344 / 0.332 V
     - 49 / 74 ns, 7.0 mV
     - -44.6 / -52.6 dBc
     - 98 MHz/V
   * - fast
     - 1.213 V, 1.210 V
     - 0.494 / 0.482 V
     - 42 / 45 ns, 13.1 mV
     - -49.1 / -49.3 dBc
     - 15 MHz/V
   * - ss -40 °C 1.71 V
     - 1.097 V, 1.094 V
     - 0.463 / 0.456 V
     - 31 / 52 ns, 5.0 mV
     - -40.3 / -47.1 dBc
     - 85 MHz/V
   * - ff 125 °C 1.71 V
     - 1.103 V, 1.094 V
     - 0.293 / 0.279 V
     - 56 / 67 ns, 11.7 mV
     - -54.1 / -55.8 dBc
     - 40 MHz/V

A full gain step moves ct by 56 to 122 mV. Turning injection on moves it by
0.6 mV or less. Most of the deviation at the supply tones comes from the
tank's own dependence on vdd, through the varactor wells and the band
switches, and not from ct. The tones case at slow ran with pair A at
w = 80, before it was widened to 96. Mismatch was not run, so the
amplifier's offset is not in these figures.

3.3 Oscillator
--------------

The table gives the dco testbench (schematic, bench/dco.cir with bias,
tap_reg, dco_core, fine_pair and band_bank on transistors, runs
me/b2_dco_CORNER) at band 32, fine 32 and gain 8, read from 58 to 80 ns.
The tail margins are the lowest vds less vdsat in the window, and the
start-up margin comes from the small-signal testbench (dco_margin,
me/b2_dco_margin_CORNER). Power includes the bias and tap_reg.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude (diff. peak)
     - Trough
     - Tail margin, pair A / pair B
     - Start-up margin
     - Frequency
     - Power
   * - tt
     - 0.815 V
     - 0.745 V
     - 0.299 / 0.278 V
     - 2.96
     - 3.922 GHz
     - 9.38 mW
   * - slow
     - 0.686 V
     - 0.754 V
     - 0.168 / 0.157 V
     - 2.14
     - 3.696 GHz
     - 8.94 mW
   * - fast
     - 0.907 V
     - 0.756 V
     - 0.425 / 0.398 V
     - 3.79
     - 4.163 GHz
     - 9.79 mW
   * - ss -40 °C 1.71 V
     - 0.607 V
     - 0.791 V
     - 0.217 / 0.205 V
     - 2.69
     - 3.706 GHz
     - 7.23 mW
   * - ff 125 °C 1.71 V
     - 0.923 V
     - 0.639 V
     - 0.257 / 0.233 V
     - 2.94
     - 4.131 GHz
     - 10.20 mW

Only band 32 and gain 8 were run, and mismatch was not run.

3.4 Fine pair
-------------

The fine bench (bench/fine.py) steps every fine code from 0 to 64 at the
band nearest 4.0 GHz and at the gain code that GAIN picks, in one
transient of the oscillator (bias, tap_reg, dco_core, fine_pair and
band_bank on transistors, with the idle injector, out_buffer and div2's
input network on the tank). Each step is the difference of mean
frequencies over five periods, from crossings interpolated by a cubic,
after a settle of 1.5 ns that is longer for the first four steps. The
bench computes GAIN's code from its own counts at band 32 with the
logic's rule and register defaults, and it fails unless every step is
known within 5 %, from the change of drift between the step's two windows.
The table gives the development runs fine16_tt and fine17_CORNER at the
corners and fine15_CORNER at the crossings, the latter with the tank
started from an .ic (doc/notes/tuning-bench-operating-point.md), all
schematic. The units are graded from measured single steps
(doc/notes/fine_pair-grading-raised-tank.md).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain code (first pass)
     - Band
     - Range
     - Largest step (code)
     - Smallest step (code)
     - Spread about the mean
   * - tt
     - 8 (7)
     - 28
     - 26.32 MHz
     - 415.2 kHz (40)
     - 398.0 kHz (0)
     - 3.2 %
   * - slow
     - 11 (10)
     - 11
     - 26.40 MHz
     - 426.3 kHz (60)
     - 382.6 kHz (0)
     - 7.3 %
   * - fast
     - 7 (7)
     - 51
     - 25.63 MHz
     - 407.2 kHz (39)
     - 381.5 kHz (0)
     - 4.7 %
   * - ss -40 °C 1.71 V
     - 14 (13)
     - 12
     - 26.13 MHz
     - 445.9 kHz (63)
     - 361.3 kHz (0)
     - 11.5 %
   * - ff 125 °C 1.71 V
     - 7 (6)
     - 48
     - 26.47 MHz
     - 423.0 kHz (60)
     - 384.3 kHz (0)
     - 7.1 %

Every step is positive and within the plan's 480 kHz, and the range lies
inside 23 to 28 MHz at every corner and crossing. The steps at tt are equal
within 3.2 %. At slow and ss -40 °C 1.71 V they rise along the code, where
the grading's tilt of 2 % down the code does not reach. The fine bench in
sign-off runs five mismatch samples at tt (403.9 to 416.1 kHz and gain
codes 7 and 8 in signoff sim). GAIN's check moved the code up by one at
tt, slow and both crossings and left it at fast,
and at ss -40 °C 1.71 V GAIN ends one code below the top of the 4-bit
trim.

The table below gives the fine pair ends testbench on the array and band
bank before this grading (schematic, bench/fine_ends.py, runs
fine3/ends_s2_tt, fine3/ends_s1_CORNER and fine3/ends_s2_fast_hot) with
tap_reg, the LVT dco_core and the bias on transistors at band 32. It gives
pair B's tail headroom, which the fine bench does not read. Each gain
code is held for 90 ns and read at the end of its hold, and the run fails
unless ct has settled there. Tail headroom is the window's mean vds less
vdsat of the weaker of pair B's two tails at gains 0, 8 and 15, read at fine
code 0. Steps are at gain 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range, gain 8
     - Steps at codes 0 / 32 / 63
     - Tail headroom, gain 0 / 8 / 15
   * - tt
     - 25.9 MHz
     - 457 / 370 / 360 kHz
     - 0.478 / 0.379 / 0.311 V
   * - slow
     - 20.5 MHz
     - 270 / 294 / 303 kHz
     - 0.362 / 0.252 / 0.183 V
   * - fast
     - 29.9 MHz
     - 567 / 445 / 409 kHz
     - 0.590 / 0.502 / 0.440 V
   * - ss -40 °C 1.71 V
     - 18.5 MHz
     - 288 / 249 / 252 kHz
     - 0.350 / 0.279 / 0.230 V
   * - ff 125 °C 1.71 V
     - 29.1 MHz
     - 540 / 466 / 428 kHz
     - 0.477 / 0.349 / 0.269 V

The tails keep 0.183 V or more everywhere. The ends testbench was not run
on the present array and band bank.

3.5 Injector
------------

The table gives the injection testbench (schematic, bench/injection_beta.py
with bench/injector_dco.cir, `make injection`) at width code 0, the code
that the logic drives after reset, with ref_rx, the injector, bias,
tap_reg, dco_core, fine_pair, band_bank and the coil on transistors at band
32, fine 32 and gain 8. The rows at tt, slow and fast are the development
runs inj_reset/CORNER on the present cells. The crossings are the runs
inj3/c2_CORNER on the band bank before its rework, not rerun since. The
null is the offset of the tank crossing from the gate pulse's centre with
the reference at the free-running frequency over 32, positive when the
crossing follows the centre. The drive is vdd less the tank's common mode
and the switch's threshold at the crossing, and the spur at the null is the
worse of the rising and falling crossings over the last 24 of 48 reference
cycles. The bandwidth is -fREF ln(1 - β) / 2π with fREF the free-running
frequency over 32, at band 32: 123.2 MHz at tt, 116.2 MHz at slow and
130.6 MHz at fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - β (bandwidth)
     - Drive
     - Pulse
     - Null
     - Spur at the null
     - Amplitude
   * - tt
     - 0.308 (7.21 MHz)
     - 0.767 V
     - 74.8 ps
     - +0.7 ps
     - -51.1 dBc
     - 0.78 V
   * - slow
     - 0.206 (4.26 MHz)
     - 0.791 V
     - 97.0 ps
     - +1.2 ps
     - -51.8 dBc
     - 0.67 V
   * - fast
     - 0.408 (10.90 MHz)
     - 0.767 V
     - 62.9 ps
     - +0.6 ps
     - -48.2 dBc
     - 0.86 V
   * - ss -40 °C 1.71 V
     - 0.303 (6.79 MHz)
     - 0.581 V
     - 109.8 ps
     - +9.7 ps
     - -45.3 dBc
     - 0.62 V
   * - ff 125 °C 1.71 V
     - 0.206 (4.82 MHz)
     - 0.903 V
     - 56.9 ps
     - -2.6 ps
     - -53.5 dBc
     - 0.94 V

The sign-off row injection_bandwidth_reset holds this testbench, run by
signoff at tt, slow and fast at the width code read from the logic's
reset value, to 4 to 12.5 MHz. Slow binds: 4.26 MHz is 0.26 MHz above the
lower limit, and β 0.206 is 0.016 above the plan's 0.19. At width code 2
the same testbench at slow gives β 0.134 (2.65 MHz, signoff sim of the
injection bench at slow). β spreads 1.98 to 1 between fast and slow against
the 2.37 that the plan's window allows. At the crossings β is reported
only. A residual correction of c gives a spur of 20·log10(c/250 ps), so
the spur at the null is 0.70 ps of correction at tt, 0.64 ps at slow and
0.97 ps at fast, against the 0.7 ps budgeted for the disturbance inside
the pulse. At ss -40 °C 1.71 V the spur meets -45 dBc by 0.3 dB; it comes
from the rising crossing under the pulse, which the switch moves 7.2 ps
early. Every wider width code lowers β: 0.296, 0.248, 0.230 and 0.152 at
74.7, 93.8, 97.4 and 109.6 ps at tt (inj3/w_tt, band bank before its
rework).

3.6 div2 and out_buffer
-----------------------

Both testbenches drive each tank node from a sine source about 0.64 of vdd
(100 Ω for div2, 10 Ω for out_buffer) at 0.5 and 1.1 V differential peak and
3.9, 4.0 and 4.1 GHz, because the MIM coupling passes only the tank's
amplitude and frequency. div2 is loaded with div16 and takes an ideal 50 µA
on ib_div, and out_buffer drives 50 fF on each output. The table gives the
figures at 4.0 GHz (schematic, runs div/div_chain_CORNER and
div/out_buffer_CORNER). The tank load is the small-signal load on each
tank node. div2's power and tank load are taken at 0.5 V, and out_buffer's
power at rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - div2 divides, 0.5 V / 1.1 V
     - div2 power, tank load
     - out_buffer swing, 0.5 / 1.1 V
     - out_buffer power, tank load
   * - tt
     - all / all
     - 2.23 mW, 10.5 fF
     - 0.900 / 0.998 V
     - 2.17 mW, 27.0 fF
   * - slow
     - all / all
     - 1.99 mW, 10.5 fF
     - 0.965 / 1.121 V
     - 2.03 mW, 26.5 fF
   * - fast
     - all / all
     - 2.48 mW, 10.5 fF
     - 0.794 / 0.867 V
     - 2.27 mW, 27.3 fF
   * - ss -40 °C 1.71 V
     - 3.9 and 4.0 GHz / 3.9 GHz
     - 1.68 mW, 10.6 fF
     - 0.990 / 1.094 V
     - 2.05 mW, 27.7 fF
   * - ff 125 °C 1.71 V
     - all / all
     - 2.18 mW, 10.5 fF
     - 0.791 / 0.897 V
     - 2.03 mW, 26.2 fF

"All" means 3.9, 4.0 and 4.1 GHz. At ss -40 °C 1.71 V the squaring chain
after the CML pair has too little gain, and clk4 stops at the higher
frequencies. A 250 µA tail restores the division there but leaves clk4 near
0.4 duty, outside what div16 passes, so the stage needs both more swing and
a duty cycle held near 0.5. Behind div2, div16 gives 33 phase-code errors at
slow and 4.1 GHz, and its sampling clock fails in every case at
ss -40 °C 1.71 V. div2 was not driven from the oscillator, and ib_div was
not taken from the bias. out_buffer swings at least as far as the earlier
cell at every corner, 0.788 V at its lowest (ff 125 °C 1.71 V, 4.1 GHz,
0.5 V), with its duty cycle within 49.9 to 50.0 %.

3.7 Tuning
----------

The tune bench (bench/tune.py) steps the oscillator with its next stages
on the tank (the idle injector and out_buffer on transistors, and div2's
input network, whose gate load puts the tank within 0.2 MHz of div2 itself
at tt, slow and fast) through band 0 at fine 0, every band whose fine
range meets 3.90 to 4.10 GHz and two beside them, at fine 0 and then at
fine 63, and band 63 at fine 63, at the gain code that GAIN picks. A step
that opens band bits waits for the largest bit it opens (up to 10 ns for
bit 5). The table gives the development runs tune10_tt and tune11_CORNER
(schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain code
     - Band 0, fine 0
     - Band 63, fine 63
     - Bands meeting 3.90 to 4.10 GHz
     - Least fine range
     - Largest band step (band)
     - Least overlap
     - Fine range over band step
   * - tt
     - 8
     - 4.388 GHz
     - 3.632 GHz
     - 19 to 38
     - 24.75 MHz
     - 12.77 MHz (19)
     - 13.82 MHz
     - 1.94
   * - slow
     - 11
     - 4.174 GHz
     - 3.413 GHz
     - 4 to 19
     - 25.25 MHz
     - 15.06 MHz (7)
     - 11.26 MHz
     - 1.68
   * - fast
     - 7
     - 4.619 GHz
     - 3.873 GHz
     - 40 to 62
     - 24.10 MHz
     - 10.45 MHz (40)
     - 15.15 MHz
     - 2.31

The output covers 3.90 to 4.10 GHz at every corner, with 74 MHz to spare
above 4.10 GHz at slow and 27 MHz below 3.90 GHz at fast, and the fine
range is at least 1.68 times the largest band step, at slow. The band step
read after a step that opens bits carries up to about 0.2 MHz of the
settling left in the band before it (15.06 MHz at slow against 14.9 MHz
settled, doc/notes/band_bank-open-bits.md), so the ratio is read low.
At the crossings (development runs tune9_slow_cold and tune8_fast_hot,
outside sign-off, with the tank started from an .ic) GAIN picks 14 and 7, the output spans 3.425 to 4.209 GHz
and 3.850 to 4.566 GHz, and the ratio is 1.55 and 2.46. At ss -40 °C
1.71 V the largest band step reads 15.90 MHz (band 7), above the plan's
15 MHz, and the ratio keeps only 3 % over 1.5.
The figure gives every band at fine 0 and 63 at the three corners (make
tuning-curves, runs build/tuning-curves/CORNER with div2 itself on the tank,
schematic), with the output window shaded.

.. image:: tuning_curves.png
   :width: 90%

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
delays and the pulse's null, the place near the pulse centre at which the
tank is held. The stand-in core does not share the transistor core's
response to the pulse, so its free frequency is raised until it is held at
the transistors' null, and the loop is aimed 8 ps early of that null, a
margin set for the earlier coupled switch (doc/notes/loop-null-aim.md). The
settling run (stand-ins for the oscillator and dividers, every other block
on transistors, logic in d_cosim, lock count 16) starts 2 LSB from the code
for 32 × fREF and 40 ps early of that aim and runs 1.0 us. Lock is a phase
error within ±12.5 ps of the aim and a mean frequency within 10 ppm over its
last 50 reference cycles, with lock asserted by the logic throughout. The
transistor run (every block on transistors, logic in d_cosim) reads the
tank's period over 25 to 50 ns at the settled codes, starts in lock from
them, runs six steady reference cycles and then six after a 20 ps reference
step. It passes when every steady cycle holds 32 tank cycles and one div32r
edge within ±12.5 ps, and the step is corrected with the right sign. The
table gives the development runs on the cells of the tank at 1.15 V
(schematic, bench/loop.py --corner). The tt column is build/dev/loop3/
tt_align50. The slow and fast columns are tank_slow1 and tank_fast1, made
with the strobe replica's earlier 54 fF load and a transistor-run alignment
that read the period during start-up, so they stand for neither fix.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - Band, fine step near lock
     - 33, 379 kHz
     - 14, 312 kHz
     - 58, 407 kHz
   * - Null from the pulse centre (hold run on transistors)
     - -0.4 ps
     - -7.5 ps
     - +0.6 ps
   * - Stand-in frequency raised to hold it at the null
     - 219 ppm
     - 394 ppm
     - 221 ppm
   * - Sampler balance, strobe offset left after trim
     - 42.0 ps, 0.4 ps
     - 77.0 ps, -7.4 ps (trim railed)
     - 22.2 ps, 0.6 ps
   * - Settling run: worst phase error, frequency error
     - 1.8 ps, -6.2 ppm
     - 109.6 ps, -7.8 ppm
     - 5.7 ps, 4.5 ppm
   * - Settling run: locked
     - yes
     - no
     - no (lock not asserted)
   * - Settling run: settled code less the code for 32 × fREF, place from
       the null
     - -2.46 LSB, 9.2 ps early
     - +4.62 LSB, 116 ps early
     - -6.61 LSB, 15.8 ps early
   * - Transistor run: tank cycles and div32r edges a cycle
     - 32 and 1
     - 32 and 1
     - 32 to 33 and 1
   * - Transistor run: worst steady phase error, place from the null
     - 9.1 ps, 8.7 ps early
     - 102 ps, 88 ps late
     - 121 ps, slipped
   * - Transistor run: step sign, β (bandwidth)
     - right, 0.223 (5.0 MHz)
     - right, 0.229
     - wrong, none
   * - Reference spur (transistor run)
     - -39.9 dBc
     - -40.0 dBc
     - -35.7 dBc
   * - Analog power, DCO amplitude (transistor run)
     - 16.1 mW, 0.82 V
     - 14.9 mW, 0.81 V
     - 17.1 mW, 0.79 V
   * - CPU: settling run, transistor run, whole bench
     - 16.5, 7.3, 43.8 min
     - 18.1, 6.2, 42.1 min
     - 18.2, 9.5, 50.1 min
   * - loop.locked
     - 1
     - 0
     - 0

The figure below is the settling run's lock transient at tt (tt_align50):
the phase error against the aim, 8 ps early of the null, for each reference
cycle, the fine code and the logic's lock flag.

.. image:: lock_transient_tt.png

At tt the settling run holds the tank 9.2 ps early of the null and the
transistor run 8.7 ps early of it, and the spur is -39.9 dBc, 0.15 dB short
of -40 dBc. With the codes for 32 × fREF and the tank aimed at the null the
same transistor run holds it 3 to 4 ps early of the pulse centre with
-50.9 dBc (doc/notes/loop-raised-tank.md, section 7), so the spur comes
mostly from the 8 ps aim. At slow div16's sampling clock fails near 4.0 GHz
(divider coherence 0.979, doc/notes/div-slow-4ghz.md). The analog power is
the mean supply power of the transistor run over its steady cycles, without
the logic.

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
0.45 and trim steps of 0.74 and 2 ps, at one strobe offset each.
Calibration can end in FAIL where one trim code moves the tracked code by
more than 1 LSB. ACQUIRE takes 3.2 to 4.4 us against a plan of 2.5 us
(doc/notes/sequencer-acquire-time.md).

The FTL follows a drift of the free-running frequency only within the fine
range of the band chosen at start. A larger drift reaches a rail, which is
a loss of lock. With the codes of a start at 27 °C, the chosen band's fine
range does not reach 32 × fREF at 125 °C, so a die that warms that far
after start loses lock. Set auto-restart (CONTROL bit 2) wherever the
temperature can move after start, so that the logic runs a new start
instead of staying in FAIL.

6. Open items
=============

Every row of the specification that is not met, and every part not built
yet, is listed in signoff/pending with its reason.
