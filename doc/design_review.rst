==========================
hodpulse design review
==========================

1. Scope
========

The plan was read against the specification by reviewers who had no part in
it. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the
longest run) and reported only faults they could show. A second reading of
the plan added five cases. The tables below keep each fault with its failing
case, its severity, the fix carried into the design and the test or run that
covers it. Where the covering part is not built yet, the entry names the row
of signoff/pending that holds it open.

2. First review
===============

The eleven findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The coil's centre tap holds both tank nodes at vdd. An NMOS switch
       straight across the tank sees Vgs = 0 at the zero crossing and a
       threshold of 0.8 to 0.9 V from body effect, so the injection ratio is
       near zero.
     - critical
     - The switch is coupled to the tank by two MIM capacitors and its
       channel is biased near 0.5 V by kit resistors.
     - Loop bench, which prints the injection ratio at every corner
       (loop.beta).
   * - 2
     - Trimming the fine pair's gain after the band search moves the band
       by about 20 MHz, because the reflected fixed part scales with gm².
       Identical varactor units make the first fine step r² times the last.
     - critical
     - GAIN runs before BAND. Varactor units are graded with Cs² and
       r ≥ 2. The frequency map includes the gain code.
     - Fine bench (not built: bench-fine in signoff/pending). Logic unit
       test finding2_l9_gain_sets_the_range_before_band (GAIN before BAND,
       the start code inside the array at gain 5 to 13).
   * - 3
     - A sign-only band search ends up to one band step from the target,
       and from fine code 32 only half the fine range is left.
     - critical
     - A final count at the chosen band sets the starting fine code.
     - Logic unit test finding3_target_across_one_band_step (start codes
       within 1.5 LSB of the ideal code over one band step); the logic
       bench around the fitted model is not built (logic_bench).
   * - 4
     - Band steps grow as f³ and small MIM plates gain 17 % at cap high, so
       the largest step near 4.10 GHz at slow is 16.5 MHz and the fine range
       ratio falls to 1.42.
     - critical
     - Band span narrowed to 3.66 to 4.34 GHz, largest step 14 MHz at slow,
       fine range 21 to 30 MHz.
     - Tune bench at every corner (not built: bench-tune).
   * - 5
     - A 48-cycle count resolves ±2.6 MHz on a 27 MHz fine range while a
       3-bit trim steps gm² by 23 %, so a true 32 MHz range passes GAIN and
       the 500 kHz step limit fails.
     - major
     - 4-bit gain trim, 96-cycle counts, trim set from the measured ratio and
       checked once.
     - Logic unit tests of GAIN (finding2_l9_gain_sets_the_range_before_band,
       gain_out_of_range_fails); fine bench not built (bench-fine).
   * - 6
     - One fine LSB holds 2.9 to 4.8 ps of phase under injection. A 1 LSB
       integral step with two cycles of latency limit-cycles over 6 to 10
       codes, 3 to 9 ps rms in band.
     - critical
     - Two-cycle latency written into the logic. FTL integral 1/32 LSB a
       cycle with fractional bits and a first-order sigma-delta modulator.
     - Logic test of the FTL and modulator around a phase model, which
       prints the phase wander (tests/logic). Loop bench lock window.
   * - 7
     - 7 mW of core current cannot give 0.8 V of amplitude into 200 to
       251 Ω, and 9 to 11 mW took the total to 23.8 mW.
     - critical
     - Core sized from (2/π)·I·Rp at a loaded Q near 8 with a start-up
       margin of 2 at slow. Amplitude window 0.5 to 1.0 V with div2 sized for
       0.5 V at slow.
     - Loop bench prints the amplitude at every corner
       (loop.dco_amplitude_v). Power row (pending: logic power).
   * - 8
     - The logic asserts lock after 64 cycles (1.02 us), and a run long
       enough took 37 to 46 minutes a corner.
     - critical
     - The loop run sets the lock count to 16 by register. The whole
       transistor loop then cost 96 minutes at tt, so the loop bench runs
       the specification's two runs: a 0.85 us settling run on fitted
       stand-ins of the oscillator and dividers, then twelve reference
       cycles on transistors.
     - Loop bench at every corner (lock_typical, lock_corners), with the CPU
       of each run printed (loop.settle_cpu_s, loop.transistor_cpu_s).
   * - 9
     - β of 0.18 gives 3.95 MHz, below 4 MHz, and β of 0.42 takes the
       detector term to 1.7 ps and the spur to -39.5 dBc.
     - critical
     - β centred at 0.32 and the spur budgeted at β = 0.45.
     - Model bench at every corner (not built: bench-model).
   * - 10
     - About 250 ps of replica and path at slow gives 5.5 ps (3σ) of strobe
       offset, -39.6 dBc, and calibration was only a reserve.
     - major
     - Strobe calibration is a permanent step after lock. Five mismatch
       samples give the spur after calibration.
     - Strobe calibration in the logic, with its unit tests
       (l17_calibration_measures_its_gain); the model bench with samples is
       not built (bench-model).
   * - 11
     - ACQUIRE may have to pull the divider by 4 ns, which took 7.7 to
       13.2 us and broke the 20 us cold start.
     - critical
     - ALIGN releases div16's reset on a reference edge. The cold start
       figure is the worst of a sweep of target and starting phase.
     - Logic unit test finding11_divider_phase_sweep (8 starting phases,
       worst cold start 18.7 us around the unit tests' start-up model); the
       model bench's cold start is not built (bench-model).

3. Second review
================

The five cases below were found by reading the plan. Each was checked
against the circuits and logic as built, by analysis where the part does not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Background strobe calibration reads a thermal drift of the free
       frequency (5 fine steps) as a strobe offset, moves the trim by 13 ps
       and leaves every pulse correcting 4.3 ps (-35 dBc).
     - major
     - Strobe calibration runs once, right after lock, and strobe_trim is
       then frozen until the next ACQUIRE. A model case drifts the free
       frequency after lock.
     - Logic unit test drift_after_lock_leaves_the_trim (the ideal code
       moves 9 LSB after calibration, the trim stays).
   * - 13
     - Eight Johnson bits and d2 cannot be read as a 5-bit code, and a
       sample between d2 and the Johnson bit that follows it errs by two
       counts, so a locked loop reports a slip.
     - major
     - div16 captures the eight Johnson bits and d2 together on one clk4
       edge (phase[8:0]). The logic decodes them and counts a slip only when
       the code is more than one count off for four cycles in a row.
     - div16 bench (snapshot timing) and the logic unit tests (one-count
       flicker keeps lock, a two-count change clears it).
   * - 14
     - With the FTL's sign reversed, 69 logic cycles at 1/32 LSB move the
       code only 2.2 LSB, injection absorbs it and the loop run passes.
     - critical
     - The loop run presets the fine code 4 LSB above the expected lock
       code, runs the FTL at 1/4 LSB a cycle for 24 cycles and at 1/32 after,
       and judges the phase error against the pulse centre, not against its
       own mean. A reversed FTL walks the code further off, and the static
       phase error it leaves (about 0.86 ps a code over β) leaves the
       ±12.5 ps window.
     - Loop bench.
   * - 15
     - Charge left on the injector's coupling capacitors opposes the next
       pulse when the bias resistance times the coupling capacitance is long
       against 8 ns, so a steady phase error sees about half the single-pulse
       β.
     - major
     - Bias resistance times coupling capacitance kept at 2.5 ns, and the
       resistors' loss counted in the tank. β is measured in the closed
       loop, with a continuous pulse train, as the fraction of a 20 ps
       reference phase step that each pulse removes.
     - Loop bench (loop.beta).
   * - 16
     - The power row reads the loop bench, which leaves out the logic run
       in d_cosim, so 21.2 mW of analog power passes while the IP takes
       22.7 mW.
     - major
     - loop.power_mw is printed only as the analog power plus the logic's
       power from the flow report, and not at all while that report is
       missing.
     - Loop bench. The flow is not built, so the power row stays in
       signoff/pending with the analog figure (loop.analog_power_mw).

4. Found in simulation
======================

The first closed loops found the faults below, which neither review had
shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The injector's coupling capacitors (4.5 pF a side) sit in series
       across the tank while the switch is closed, so every pulse delays the
       tank by about 13.6 ps at tt. The FTL takes this up with a 6.8 MHz
       higher free frequency, the tank gains 13.6 ps between pulses and the
       spur is -25.4 dBc. The fine code also settles 17 codes low.
     - critical
     - Most of the spur came from the bench's aim at the pulse centre. The
       coupled switch has a null 22.3 ps late of the centre at tt, and the
       loop bench now aims the tank 8 ps early of it (finding 21). At slow
       the coupled switch has no null, and the plan's fix is the switch
       straight across the tank (L1).
     - Loop bench (loop.null_offset_ps, loop.transistor_from_null_ps,
       loop.ref_spur_dbc); reference_spur stays open in signoff/pending.
   * - 18
     - In the closed loop at tt each pulse removes 0.51 to 0.53 of a
       reference phase step, against 0.41 in the injector's testbench with a
       stand-in oscillator, so the injection bandwidth is 14 to 15 MHz,
       above 12.5 MHz. Width code 0 is already the narrowest pulse.
     - major
     - Not fixed yet. β must come down, for example with smaller coupling
       capacitors, which also lowers the pull of finding 17.
     - Loop bench (loop.beta); injection_bandwidth stays open until the
       model bench exists.
   * - 19
     - The loop bench aimed div32r at the strobe's own edge, but the
       StrongARM balances with div32r 42 ps after it at tt. The bench set
       the trim to its top code, the wrong way, early stayed at 1 and the
       fine code walked on at 1/32 LSB a cycle in the settling run. The
       first loop's 1.2 us run made the same choice, so its lock verdict
       does not show an equilibrium.
     - critical
     - The loop bench measures the sampler's balance point at the corner
       and aims div32r at the strobe plus that point
       (doc/notes/loop-strobe-balance.md).
     - Loop bench (loop.sampler_balance_ps, loop.strobe_offset_ps).
   * - 20
     - At the slow corner near 4.0 GHz, the last stages of div16's
       sampling-clock chain lose swing, so the retiming flop and the phase
       snapshot miss counts and div32r has no steady place on the tank
       (doc/notes/div-slow-4ghz.md).
     - critical
     - Not fixed yet. Each stage of the chain from its third on must drive
       a fan-out of 2 or less, and the dividers bench must take its current
       from the bias block.
     - Loop bench at slow (loop.divider_coherence); lock_corners stays open
       in signoff/pending.
   * - 21
     - The settling run's tanh core is fitted in frequency, fine step,
       amplitude and divider place, but not in its response to a pulse. With
       the reference at its free-running frequency over 32 it slips 6.6 ps
       a reference cycle at tt, where the transistors are held 22.3 ps late
       of the pulse centre. Aimed at that null, the loop slipped: the
       detector decided 5.5 ps late of it, past the stand-in's hold range.
     - critical
     - The loop bench reads the null on transistors in a hold run, raises
       the stand-in's free frequency until it is held at that null (370 to
       382 ppm at tt), and aims the loop 8 ps early of it. The strobe
       replica's fixed load moved the strobe 18.4 ps later so that the
       4-bit trim reaches that aim.
     - Loop bench (loop.null_offset_ps, loop.stand_in_share_ppm,
       loop.settle_from_null_ps, loop.transistor_from_null_ps).
   * - 22
     - With the tank near 0.7 V (a centre-tap core), the conducting device
       of pair B has its drain at the tank's trough, 0.27 V at tt, and its
       tails need 0.15 V plus their saturation voltage below that. Pair B
       leaves saturation, and the fine range of an LVT pair B (w=140) falls
       to 2.8 MHz at tt, against 28.1 MHz at the 1.8 V tank. The present
       pair B does not tune at all there. No sizing meets the plan.
     - critical
     - The plan was revised: the tank rests at 0.64·vdd on tap_reg, so the
       trough stays at 0.5 V or more (section 6, L20 to L34). A coupled
       pair B was tried first (9.5 MHz range and 0.16 to 0.20 V of headroom
       at tt, half the step) and not kept.
     - Fine pair testbenches on the trial cells (notes on the fine pair at
       0.7 V and on the centre-tap core); on the present cells the dco and
       fine pair ends testbenches (section 6).

5. Review of the first loop and of the corners stage
====================================================

The first transistor loop and the first attempt at the corners were read
again by a reviewer who had the specification, the revised plan and the
measured facts. The findings that bear on the tank at 0.8 V are listed
below with the runs that print their figures. The cells of that stage were
built as a trial (dco_core at the centre tap, div2 and out_buffer coupled
through MIM capacitors, a native switch straight across the tank) and kept
in the project's history, but not taken into spice/, because the fine pair
has no range at that common mode (finding 22).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The coupled injector's 2.25 pF of series capacitance sits across the
       tank while the switch is closed, so a pulse at the centre delays the
       tank by 13.6 ps and the first loop showed a -28.7 dBc sawtooth.
     - critical
     - The core's current enters at the coil's centre tap and a switch sits
       straight across the tank. In the trial the native switch (w=58) has
       its null 2.7 ps from the pulse centre and a -47.8 dBc spur at the
       null at tt. On the present cells the loop bench aims near the
       coupled switch's null (finding 21).
     - Injection bench on the trial cells (loop.ref_spur_dbc on the
       present cells).
   * - L5
     - A complementary core cannot hold a 1.0 V common mode without
       loading the tank, and at slow the switch's drive would fall.
     - critical
     - NMOS core with a PMOS source into the centre tap. The trial core
       (pair A w=68, 5.1 mA) holds 0.69 V at tt and 0.77 V at ss -40 °C
       1.71 V, with a start-up margin of 1.88 at slow, below 2. Pair B's
       tails fail (finding 22).
     - dco testbench on the trial cells, at the three corners and both
       crossings.
   * - L11
     - An LVT switch with its body on vss is all but off at ss -40 °C with
       the tank at 0.95 V.
     - critical
     - In the trial the native switch keeps 0.88 V of drive above threshold
       at ss -40 °C 1.71 V and 1.12 to 1.26 V at the three corners. β is
       0.325 at tt, 0.185 at slow (below 0.19) and 0.447 at fast.
     - Injection bench on the trial cells at the three corners and both
       crossings.
   * - L14
     - A new injector moves the point where a pulse corrects nothing, beyond
       the first replica's 4-bit trim.
     - major
     - The replica's fixed load went from 30 to 54 fF (18.4 ps at tt), so
       that the trim reaches the aim near the coupled switch's null.
     - Loop bench at tt (loop.strobe_offset_ps).
   * - L19
     - A switch straight across the tank also has its null off the pulse
       centre, so a budget for the delay at the centre measures the wrong
       thing.
     - major
     - The loop bench reads the null on transistors and presets the trim
       near it. The trial's injection bench prints β, the null's offset and
       the spur at the null; the null lies inside the pulse at every corner
       and crossing (-2.5 to +22.3 ps), and the spur at the null misses
       -45 dBc at ss -40 °C 1.71 V (-39.1 dBc).
     - Loop bench (loop.null_offset_ps); injection bench on the trial
       cells.

6. Review of the tank revision
==============================

The tank at 0.76 V could not carry the fine pair (finding 22), so the plan
raised it to about 1.15 V. A kit trial of the bias, of β against pulse width
and of a centre tap held by an ideal source came first, and two readings of
the revised plan followed: one of the tank with a resistor under pair A and
one of the regulated centre tap. The findings are listed below with the runs
that print their figures. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L20
     - Pair B sits under the tank's trough. With the tank at 0.69 V at tt
       the trough falls to 0.27 V, pair B and its tails leave saturation and
       the fine range drops from 28.1 to 2.8 MHz.
     - critical
     - The tank rests at 0.64·vdd on tap_reg. The trough is 0.638 V at
       ff 125 °C 1.71 V and 0.745 to 0.801 V elsewhere, and pair B's tails
       keep 0.183 V or more over saturation at gain 0, 8 and 15 at every
       corner and crossing, and the fine range at tt is 25.9 MHz.
     - dco testbench (build/dev/me/b2_dco_CORNER); fine pair ends
       testbench (build/dev/fine3/ends_s1_CORNER and ends_s2_CORNER).
   * - L21
     - The raised common mode costs the native switch conductance. At
       ff 125 °C 1.71 V the trial's switch fell to β 0.149.
     - major
     - The switch is 63 um wide, sized on the raised tank. At ff 125 °C 1.71 V β is 0.206 with 0.903 V of drive; the crossings are reported, not bound by the window.
     - Injection testbench (build/dev/inj3/c2_CORNER and c3_CORNER).
   * - L22
     - The beta multiplier on high-resistance poly spread ib_core 2.16 to 1,
       so the amplitude fell below 0.5 V at ss -40 °C.
     - major
     - The resistor is n+ diffusion and the multiplier's ratio is 16.
       ib_core spreads 1.359 to 1 (43.2 uA at ss -40 °C 1.71 V to 58.7 uA
       at ff 125 °C 1.71 V), and the lowest amplitude is
       0.607 V differential peak at ss -40 °C 1.71 V.
     - Bias testbench (build/dev/bias3/dco_bias_CORNER); dco testbench.
   * - L23
     - The PMOS centre-tap source had 12 mV over its saturation voltage
       plus 0.1 V at slow.
     - major
     - Superseded by L30. tap_reg's pass device keeps 0.292 V over
       saturation at its lowest (ff 125 °C 1.71 V) and 0.339 V at slow.
     - dco testbench; tap_reg testbench at gain 15.
   * - L24
     - A pulse timed by a replica of the switch grows past β's peak at slow
       and at ff 125 °C, and a replica node held above the common mode never
       ends the pulse.
     - critical
     - The replica is dropped and a plain gate delay sets the pulse: 74.7,
       96.9 and 62.8 ps at tt, slow and fast, 109.8 and 56.9 ps at the
       crossings. Every wider code lowers β
       (0.296, 0.248, 0.230 and 0.152 at codes 0 to 3 at tt with tap_reg
       holding ct, build/dev/inj3/w_tt), so code 0 sits nearest each corner's peak.
     - Injection testbench, β against width.
   * - L25
     - Each gain code moved the tank's common mode by about 24 mV through
       the resistor under pair A.
     - major
     - Superseded by L30. tap_reg holds ct; a step of all 15 gain codes
       moves ct by 56 to 122 mV for 31 to 74 ns, and the settled level
       does not follow the code.
     - tap_reg testbench (gain code stepped 0 to 15 and back).
   * - L26
     - The replica of L24 drew 0.3 to 1.4 mA from the centre tap.
     - major
     - Dropped with the replica.
     - None needed.
   * - L27
     - The null moves against the strobe by half the change in pulse width,
       about 20 ps from slow to fast.
     - major
     - The trim spans ±45 ps or more at fast, and the strobe budget
       includes the width term. Not built yet: the tracking strobe is a
       later part.
     - Strobe testbench, not built; signoff/pending (lock_corners).
   * - L28
     - Lead: one grading cannot give equal steps at every corner.
     - lead
     - Carried by L32.
     - Fine bench, not built; signoff/pending (fine_step).
   * - L29
     - The 58 um switch of the 0.8 V trial is too weak on the raised tank
       (β 0.165 at slow at best).
     - major
     - The switch is 63 um with the pulse near 74 ps at tt. β is 0.300,
       0.201 and 0.394 at tt, slow and fast, the spur at the null -49.2,
       -51.7 and -46.8 dBc, with tap_reg holding ct. At the crossings β is
       0.303 (ss -40 °C 1.71 V) and 0.206 (ff 125 °C 1.71 V), and the spur
       at ss -40 °C 1.71 V is -45.3 dBc, 0.3 dB inside the limit.
     - Injection testbench (build/dev/inj3/w_tt, c3_CORNER and c2_CORNER).
   * - L30
     - A level set by a resistor under pair A follows process; β stayed
       2.43 to 1 apart.
     - critical
     - tap_reg holds ct at 0.64·vdd and both pairs sit on tails. The drive
       is 0.766 to 0.790 V at the three corners and β spreads 1.96 to 1
       between fast and slow. The pushing of ct is 15 to 98 MHz/V.
     - Injection testbench; tap_reg testbench
       (build/dev/core/final/tap_reg_CORNER).
   * - L31
     - Both tails lacked headroom at slow: pair A's 0.01 V and pair B's
       0.085 V.
     - major
     - Pair A is LVT (w = 96) and pair B's split tails are twice as wide.
       At slow pair A's tail keeps 0.168 V at its lowest and 0.250 V on
       average, and pair B's tails 0.183 V at gain 15, read once ct has settled.
     - dco testbench; fine pair ends testbench.
   * - L32
     - The step profile follows pair B's headroom, so grading to the mean
       curvature leaves fast's first step at 551 kHz.
     - major
     - The array is graded so that the largest step over all corners is
       smallest. Not built yet: it is the next part.
     - Fine bench, not built; signoff/pending (fine_step).
   * - L33
     - Lead: a divider that follows vdd carries supply ripple into the
       tank's frequency.
     - lead
     - tap_reg's divider is low-passed by two RC sections (84 kΩ and
       0.26 pF each). A 20 mV tone on vdd leaves 3.6 to 7.7 mV on ct and
       sidebands of -40.3 dBc (ss -40 °C 1.71 V, 62.5 MHz) to -55.8 dBc,
       most of which is the tank's own dependence on vdd, not ct.
     - tap_reg testbench, tones case.
   * - L34
     - Lead: tap_reg's load falls three to four times from slow to fast.
     - lead
     - A 1 pF MIM capacitor from the pass gate to ct splits the poles on
       the pass device's gm. A step of all 15 gain codes overshoots by
       13.1 mV at most (fast) and settles within 74 ns at every corner and
       crossing.
     - tap_reg testbench.

7. Sequencer
============

The findings of the reviews that bear on the sequencer are listed below with
the logic unit tests that cover them (tests/logic/test_sequence.py, closed
around the unit tests' start-up model). Findings 2, 3, 5, 6, 11 and 12 above
concern it too.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L9
     - GAIN reads the fine range at band 32, 7.4 % below the band in use at
       slow, so a GAIN result of 30 MHz becomes 32.2 MHz there.
     - major
     - GAIN's target is scaled by the band-32 frequency over 32 × fREF,
       which the sum of its two counts gives.
     - finding2_l9_gain_sets_the_range_before_band: with the range growing
       in proportion to frequency, 24.6 to 26.1 MHz at the band in use for
       19 to 31 MHz at gain 8.
   * - L10
     - TRACK slewing an uncalibrated strobe's code shift at 1/32 LSB a cycle
       takes up to 6.7 us.
     - major
     - TRACK starts at 1/4 LSB a cycle for 32 cycles, then 1/32.
     - l17_calibration_measures_its_gain: 32 cycles into TRACK the code has
       covered all but 1.5 LSB of the shift, or at least 6 LSB.
   * - L16
     - A start in TRACK by register compares the tracked code with a stale
       ACQUIRE code, so calibration would move the trim inside the loop
       bench's steady window.
     - major
     - A start in TRACK loads the FINE preset as the ACQUIRE code and leaves
       calibration disarmed; only a real ACQUIRE arms it.
     - l16_track_by_register_stays_disarmed (200 cycles after lock, trim
       and lock unchanged), and the loop bench at tt.
   * - L17
     - One calibration gain cannot serve codes of trim per LSB of shift
       from 0.7 to 6.8 over the corners.
     - major
     - Calibration steps the trim by 4 codes, then follows the secant
       through its last two readings until the shift is under 0.5 LSB, with
       at most 6 moves, then FAIL.
     - l17_calibration_measures_its_gain at β 0.19 and 0.45 with trim steps
       of 0.74 and 2 ps (1 or 2 moves, offset left 1.04 ps or less), and
       calibration_beyond_the_trim_fails.
   * - 23
     - A calibration move that waits a fixed 96 cycles before its reading
       slews only about 10 LSB. At β 0.45 with 2 ps steps the first move
       shifted the code by 8.3 LSB and the secant move back by 21 LSB, so
       the reading was taken mid-slew, the next trim landed beyond the rail
       and calibration failed on a reachable offset.
     - major
     - Each move keeps the fast gain until early has turned four times,
       then settles at TRACK's gain before the reading
       (doc/notes/sequencer-calibration-slew.md).
     - l17_calibration_measures_its_gain, case β 0.45 and 2 ps.

8. Tuning
=========

The tune and fine benches, the first to step every band and every fine
code on the tank at 1.15 V, showed the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - An opened band bit charged its plates through a pull-up of
       w = 0.42 um and l = 1 um, about 10 uA. After band 31 to band 32 at
       tt the tank was still 13 MHz below its settled frequency 58 ns later,
       so BAND, which counts 64 ns after each bit, counted an unsettled
       tank, and a stepped bench read band 0 at fine 0 as 4.387 GHz against
       4.411 GHz settled.
     - major
     - Pull-ups scaled with the bit at about 35 kohm a unit of plate and
       the switches widened by half; the plates settle in about 10 ns and
       the tank within 100 kHz 7.5 ns after band 31 to 32 at tt and
       16.5 ns at slow, the rest being ct's recovery
       (doc/notes/band_bank-open-bits.md).
     - tune bench at every corner, with a wait after each step that opens
       a bit.
   * - 25
     - GAIN assumes the fine range grows as (6 + gain). At slow it grows
       as about (12.6 + gain) and at ss -40 °C 1.71 V as (10.7 + gain),
       against (6.5 + gain) at tt and (6.9 + gain) at fast, so the first
       pass from gain 8 lands short and the check moved the code by two
       (9 then 11 at slow, 12 then 14 at ss -40 °C 1.71 V), which ends in
       FAIL.
     - critical
     - GAIN_RULE's offset defaults to 9, which passes the check with a
       move of one code or none at the three corners and both crossings.
     - fine and tune benches at every corner (GAIN's rule on their own
       counts), logic unit tests.
   * - 26
     - GAIN scales its target by the band-32 frequency over 32 × fREF
       because the plan had the fine range growing in proportion to
       frequency (finding L9). On the tank at 1.15 V it moves less than
       that with the band. On the band bank before its rework, at fast,
       where band 32 ran 5 % high, the range at the band in use read
       27.4 MHz against the 25.4 MHz aimed at; on the reworked bank it
       reads 25.6 MHz there and 26.4 MHz at slow.
     - minor
     - None yet: the range stays inside 23 to 28 MHz and the largest step
       at 446 kHz or less; the scaling is left to the next revision of the
       logic.
     - fine bench at the corners and crossings (range and largest step).

9. Register defaults
====================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - WIDTH reset to code 2; the injector was sized at code 0. At slow,
       code 2 gives β 0.134, 2.65 MHz.
     - critical
     - WIDTH and the wrapper's preset reset to 0.
     - injection_bandwidth_reset, at the code read from the logic.
