# Loop bench on the tank at 1.15 V

## 1. Supply node

With the cells of the raised tank and the ct pin added to the top level, the loop bench's operating point left the IP without a supply: no current in Vdd, the bias' PMOS gates near 0 V, ct at 0.61 V, and the tank only ringing down after the kick (development run build/dev/me/tank_tt at tt, tuning deck). Every cell solved alone, with tap_reg holding ct at 1.156 V, and removing any group of cells from the top level did not mend it. Renaming the deck's supply node from vdd to vsupply did. The corner header defines a parameter named vdd, and the main branch's top level, one port shorter, never showed this. The loop bench now calls the node vsupply.

## 2. Stand-in fit (attempt 1 at the loop)

The tuning run on transistors at tt then found band 33 nearest 4.0 GHz, a 379 kHz fine step, 0.82 V amplitude and 15.9 mW, and lock code 30.7. The settling run's stand-ins did not fit it in 5 passes: amplitude, fine step and divider delay closed, but the frequency stayed 86 ppm low while cfix moved only 0.06 % between the last passes. tap_reg stays on transistors in the settling run, where the stand-in core draws no current through it, so ct, and the tank's capacitance through the pushing of ct, need not match the transistor run. The next attempt should read ct in both runs and give the stand-in core the core's DC current from ct. The loop was not run further.

## 3. Why the frequency did not close (attempt 2 at the loop)

The five passes of attempt 1 read 4.00589, 4.00596, 4.00580 and 4.00524 GHz against 4.00559 GHz, while cfix moved by 0.02 % or less between them: the frequency did not follow cfix. Its cause is the simulator's time step, not the circuit. At the bench's 5 ps largest step, trapezoidal integration lowers an LC tank's frequency by about (ωh)²/12, 1300 ppm at 4 GHz, and the events of the behavioural divider cut some steps short, so the lowering depends on where those events fall. Re-running the last pass's deck with only the stand-in divider's delay moved from 255.2 to 250.0 ps moved the tank's frequency from -86.0 to +10.9 ppm of the aim; at a 2.5 ps largest step the same move shifted it by 16 ppm, with the whole frequency 700 ppm higher (development runs in build/dev/me/tank_tt, folders xa to xd, schematic, tt). The fit moved the delay by 3 to 5 ps on every pass, because the divider's place was never quite inside its 3 ps, and each move threw the frequency by up to 100 ppm.

Fix: the fit leaves the delay alone once the divider's place is within its 3 ps, so that the last passes move only cfix, cunit and the tails. The stand-in core also draws the swapped cells' supply current from the tank (fitted to the transistor run's supply current within 5 %), so that tap_reg carries its working current in the settling run: without it ct rose to 1.199 V, 47 mV over its target, which changes the native switch's drive in the settling run.

With both fixes the fit closed in four passes (development run build/dev/me/tank_tt2, tt, schematic): -14.1 ppm in frequency, -0.10 % in fine step, -0.02 % in amplitude, 0.0002 % in supply current and 1.4 ps in the divider's place, with the stand-in core drawing 7.43 mA from the tank. The run then stopped before any hold run, at the sampler's balance testbench: the supply node's rename had also been applied to the control text of that testbench, whose own circuit still names its supply vdd, so ngspice could not read v(vsupply). The control text names vdd again; the hold runs, the settling run and the transistor run on the raised tank have not been run yet.

## 4. The strobe beyond the trim (attempt 3 at the loop)

With the balance testbench mended, the whole bench ran at tt (development run build/dev/me/tank_tt3, schematic). The stand-in fit closed as in section 3, the hold run on transistors put the null 0.4 ps early of the pulse centre, and the stand-in core was held there after a detuning of 231 ppm. The loop did not lock. The strobe replica, whose fixed load was set for the coupled switch, put the strobe 27.2 ps late of the aim in the settling run and 36.2 ps late in the transistor run, so the 4-bit trim railed at code 0 and left 11.2 and 20.2 ps. The settling run ended 7.4 ps late of the null with 15.6 ps of phase error and -41.9 dBc; the transistor run drifted to 15.6 ps early of the null with 23.1 ps of phase error, no response of the right sign to the reference step and -37.0 dBc. The bench took 44.3 CPU-minutes on a loaded machine (settling run 17.6, transistor run 7.5).

Fix: the replica is re-centred at tt, as the plan allows when the trim cannot reach the null. Its fixed MIM load goes from 5 by 5 um (54 fF) to 2.6 by 2.6 um (about 16 fF), which moves the strobe 30.6 ps earlier at trim code 8 in the bbpd testbench at tt (build/dev/me/rep, 1.64 ps a code from 0 to 15 at 54 fF and 1.85 ps at 16 fF). Both residuals then lie within the trim, at about +3.4 and -5.6 ps of code 8. The 9 ps between the settling and the transistor runs' residuals is not explained yet; both runs read div32r against the tank in their own alignment run, and the stand-in divider was fitted within 1.4 ps.

## 5. The fit undone by the divider's place (attempt 4 at the loop)

The run with the re-centred replica (development run build/dev/me/tank_tt4, tt, schematic) stopped in the stand-in fit. Passes 1 and 2 read the divider's place 2.26 and 2.22 ps late with the frequency 77.8 and 42.6 ppm off, pass 3 read it 5.82 ps late at the same delay with the frequency 2.5 ppm off, and the delay's move of 5.8 ps threw the frequency of pass 4 to 102.8 ppm, the fifth and last pass. The place of div32r is the mean of about six edges, and the stand-in divider sees the tank only at the simulator's time points, so the place read at one delay moves by a few picoseconds from run to run as the other parameters move the time steps.

Fix: the fit may take eight passes instead of five, so that a late move of the delay is followed by passes that bring the frequency back. The tolerances are unchanged.

The development runs at slow and fast with the replica's earlier 54 fF load (build/dev/me/tank_slow1 and tank_fast1) did not lock. At slow the band search chose band 14, divider coherence was 0.979, and the settling run ended 116 ps early of the null. The transistor run gave β 0.229, the right sign and -40.0 dBc, but its phase error was 102 ps. At fast the settling run held 5.7 ps but 15.8 ps early of the null, at -31.0 dBc. The transistor run slipped (33 tank cycles in a reference cycle, 121 ps) and gave -35.7 dBc. Each took 42 to 50 CPU-minutes on a loaded machine.

## 6. Settling run locked, transistor run not held (attempt 5 at the loop)

With eight passes the fit closed at its sixth (-1.8 ppm, divider 1.8 ps), and the whole bench ran at tt (development run build/dev/me/tank_tt5, schematic, 44.2 CPU-minutes on a loaded machine). The re-centred replica put both alignments inside the trim, at trim code 8 with 0.4 ps left in the settling run and 3.7 ps in the transistor run. The null read on transistors lay 0.4 ps early of the pulse centre, and the stand-in core was held there after a detuning of 219 ppm.

The settling run locked: 1.8 ps of largest phase error, -6.2 ppm, lock asserted, settled 9.2 ps early of the null at fine code 28.31, 2.46 codes below the code for 32 × fREF, with -36.6 dBc. The transistor run, started from those codes, was not held. Its counts were right (32 tank cycles and one div32r edge in every cycle), but the tank moved to 75.9 ps early of the null, with 96 ps of largest phase error and a mean of -68 ps, no response of the right sign to the reference step, and -33.3 dBc. Its alignment read the free-running tank at the settled code 368 ppm slow of 32 × fREF.

What stays open is why a tank that runs slow of 32 × fREF sits early of the null in both runs. A switch that shorts the tank around its zero crossing delays a crossing that comes early, so a tank held early of the null must run fast. The aim 8 ps early of the null was set for the coupled switch (the note on the loop's null aim), where the stand-in held only to about 5 ps late of its null. The next attempt should read the transistor run's tank crossing against the gate pulse cycle by cycle, and run the transistor run from the code for 32 × fREF with the tank at the null, before the aim or the stand-in's detuning is changed.

## 7. The transistor run placed by a settled period (attempt 6 at the loop)

### 7.1 Signs of the printed figures

Every phase in the bench is a crossing time less the time it is compared with, so a positive value means the tank is late. The aim (the lock position) is the pulse delay plus the null less HOLD_MARGIN, taken from the reference edge, so it lies 8 ps before the null, and the loop's cycle errors are read against it. The figures that locate the tank are defined as follows.

| figure | defined as | negative means |
|---|---|---|
| null_offset_ps | rising tank crossing, held at the free code's own frequency, less the grid of the pulse centres, modulo half a tank period | the null lies before the pulse centre |
| settle_from_null_ps | settling run's error against the aim just before each pulse, mean of the last 50 cycles, less HOLD_MARGIN | the tank is held early of the null |
| transistor_from_null_ps | transistor run's mean error against the aim over the six steady cycles, less HOLD_MARGIN, wrapped over a whole tank period | the tank is early of the null |

A pulse delays a tank that crosses before the pulse centre, so a tank held early of the null must run fast of 32 × fREF, and one held late must run slow.

### 7.2 Both runs of attempt 5, cycle by cycle

The tank's rising and falling crossings nearest each gate pulse centre were read from the wave files of attempt 5 (build/dev/me/tank_tt5, settle and transistor, schematic, tt).

In the settling run the stand-in tank ran free at +483 to +488 ppm at its start code of 28.78, which gains 3.9 ps a reference cycle. The first pulse found it 44.2 ps early of the pulse centre, and the next pulses moved it 3 to 6 ps later a cycle, so each pulse delayed it by 7 to 9 ps. The early flag stayed set and the fine code rose from 28 to 31 until pulse 16, when the tank was 4 ps early of the centre. The code then came back to 28 and 29, and from pulse 48 to the end the tank sat 8.1 to 9.8 ps early of the centre. That is a fast tank held early of the null, the stable side.

The transistor tank at the settled code 28.31 was not slow. In the transistor run, before the first pulse, it ran at the following offsets from 32 × fREF (the tuning run gives +234 ppm at this code).

| window after the kick | frequency offset |
|---|---|
| 6 to 12 ns | -368 ppm |
| 15 to 20 ns | -5 ppm |
| 20 to 30 ns | +206 ppm |
| 30 to 40 ns | +305 ppm |
| 40 to 60 ns | +288 ppm |
| 60 to 80 ns | +267 ppm |

The -368 ppm of attempt 5 is the first of these. The alignment ran only 12 ns and read the period over its last half, while the tank's frequency was still moving. The amplitude had settled (0.833 V) by 8 ns, so the move comes from a slower node, which was not identified. The reference was placed with a period of 250.092 ps against about 249.93 ps, over some 275 tank cycles from the last aligned crossing to the first pulse, so the first pulse found the tank 50.2 ps early of the centre instead of the 9.6 ps intended, an error of about 40 ps.

At 50 ps early the pulse no longer delays the transistor tank. The rising crossing moved from 50.2 to 53.8, 57.6, 64.2, 72.5 and 84.5 ps early of the centre (the reference step falls after the sixth pulse), so each pulse advanced the tank beyond its own 2.2 ps a cycle, by 1.4 ps at first and by more as it moved away. The falling crossing then came to the centre and stayed between 0.5 ps late and 6.1 ps early of it over the last five pulses. This is the same hold, half a tank period away, and it is again a fast tank held early. The cycle errors are wrapped over a whole tank period, so the bench read it as 76 ps early of the null, and the step fell while the tank was still moving, which gave the wrong sign. The stand-in was held from 44 ps early, so its hold range on the early side is wider than the transistors', which matters only when the start is wrong.

Both runs therefore sat on the stable side for their frequency error. The transistor run failed because its reference was placed by a period read during the tank's start-up.

### 7.3 Runs with the alignment mended

The transistor run's alignment now runs 50 ns instead of 12 ns, so its period is read over 25 to 50 ns. The alignment and the transistor run each grow by about 40 ns. Two transistor runs were made with the deck of the bench's transistor run and the timing of attempt 5 (null, pulse delay, strobe and balance), at trim code 8, without repeating the settling run. In the first the codes are the free code for 32 × fREF (30.78, band 33) and the tank is aimed at the null. In the second they are attempt 5's settled codes (28.31) with its settled phase, 9.2 ps early of the null. Both are schematic runs at tt, and the results are listed below.

| figure | code 30.78 at the null | code 28.31, 9.2 ps early |
|---|---|---|
| run folder | build/dev/loop3/free_null | build/dev/loop3/settled50 |
| free period read by the alignment | 249.978 ps (+89 ppm) | 249.928 ps (+287 ppm) |
| first pulse, tank from the pulse centre | -2.0 ps | -9.7 ps |
| held, tank from the pulse centre | -3.4 to -4.4 ps | -9.7 to -10.3 ps |
| tank cycles and div32r edges a cycle | 32 and 1 | 32 and 1 |
| largest steady error from the aim | 8.5 ps | 9.1 ps |
| mean steady error from the null | -2.0 ps | -8.7 ps |
| step response sign | right | right |
| β | 0.285 | 0.223 |
| reference spur | -50.9 dBc | -39.9 dBc |
| analog power | 16.15 mW | 16.15 mW |
| tank amplitude | 0.827 V | 0.824 V |
| CPU (alignment and run) | 80 s and 342 s | 73 s and 380 s |

The transistors hold the tank at the free code for 32 × fREF, 3 to 4 ps early of the centre, and hold it at the settled code 10 ps early of the centre. Both pass the transistor run's checks. Held 8.7 ps early of the null, the spur misses the specification's -40 dBc by 0.15 dB, while at the null it is -50.9 dBc. Most of the spur again comes from the aim, as with the coupled switch (the note on the loop's null aim, section 1). HOLD_MARGIN was set to keep the stand-in inside its hold range on the coupled switch. With the native switch the transistors hold a tank aimed at the null, so the next change is a smaller HOLD_MARGIN, provided that the settling run's stand-in is still held there.

### 7.4 The tuning run's first segment

The tuning run reads its first segment (band 33, fine 16) from 8 to 20 ns after the kick, and the transistor tank's frequency is still rising there. A single 80 ns segment at the same codes (build/dev/loop3/tune_long, schematic, tt, 153 s of CPU) gave the following offsets from 32 × fREF, with ct.

| window after the kick | frequency offset | ct |
|---|---|---|
| 8 to 12 ns | +1340 ppm | 1.144 V |
| 16 to 20 ns | +1448 ppm | 1.153 V |
| 8 to 20 ns, as the tuning run reads it | +1401 ppm | 1.149 V |
| 30 to 40 ns | +1482 ppm | 1.157 V |
| 60 to 80 ns | +1468 ppm | 1.155 V |

The frequency rises with ct while tap_reg settles, and fine 16 is read about 70 ppm below its settled value. That places the free code for 32 × fREF about 0.4 codes low, moves the aim of the stand-in fit by the same 70 ppm at fine 16, and sets the hold run's reference about 35 ppm off the free frequency at code 31, which moves the null read there by roughly 1 ps. In the loop deck, whose codes come from the logic, the start-up move is larger, as section 7.2 shows. The tuning run was not changed in this attempt.

### 7.5 The whole bench with the mended alignment

The whole bench then ran at tt with the 50 ns alignment (development run build/dev/loop3/tt_align50, schematic, 43.8 CPU-minutes on a loaded machine, settling run 16.5 and transistor run 7.3). The tuning, the stand-in fit, the hold runs and the settling run repeated attempt 5 to the printed digit, and the transistor run repeated build/dev/loop3/settled50. The figures are listed below.

| figure | value |
|---|---|
| loop.locked | 1 |
| settling run, largest phase error | 1.82 ps |
| settling run, frequency error | -6.2 ppm |
| settled fine code (from the free code) | 28.31 (-2.46) |
| settling run, tank from the null | -9.2 ps |
| transistor run, tank cycles and div32r edges a cycle | 32 and 1 |
| transistor run, largest phase error | 9.1 ps |
| transistor run, tank from the null | -8.7 ps |
| step response sign | right |
| β | 0.223 |
| reference spur | -39.85 dBc |
| analog power | 16.15 mW |
| tank amplitude | 0.824 V |
| strobe offset, settling and transistor runs | +0.4 and -2.4 ps |

The loop locks at tt, but its reference spur misses the specification's -40 dBc by 0.15 dB, because the aim holds the tank 8.7 ps early of the null. The slow, fast, slow_cold and fast_hot corners were not run with this change, nor was a smaller HOLD_MARGIN.
