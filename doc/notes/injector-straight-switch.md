# Injector: switch straight across the tank

## 1. Design

The injector's switch is one native NMOS device (nfet_03v3_nvt, w = 58 um, l = 0.5 um, 14 fingers) with its drain on tankp and its source on tankn. Its gate is pulsed from vss to vdd by the existing pulse generator, and there are no coupling capacitors and no channel bias. The enable latch (inj_en taken only while ref_clk is low) and the 2-bit width trim are unchanged. The last two driver stages keep their first sizes (16/32 um and 40/80 um), because the native switch conducts from a low gate voltage and slow edges widen its on-time.

The ports are listed below.

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock from ref_rx |
| tankp, tankn | inout | tank nodes, switch drain and source |
| ct | in | coil centre tap (not connected with the native switch) |
| inj_en | in | injection enable, latched while ref_clk is low |
| width0, width1 | in | pulse width trim |
| vdd, vss | supply | 1.8 V and ground |

## 2. Device choice

The native device was chosen because its threshold is near zero, so 0.9 V or more of gate drive is left at the zero crossing at every corner and its resistance hardly moves with the tank common mode. The alternative, nfet_01v8_lvt in deep n-well with its body on ct, keeps only about 0.2 V at ss -40 °C 1.71 V and there doubles its resistance between a common mode of 0.76 V and 0.9 V. The native device has no well, so ct is carried in the port list for the deep n-well option but is not used.

An operating point of each device (w = 10 um, 50 mV across it, gate at vdd, source at the common mode, LVT body at the common mode, kit corner models) gave the figures below (run folder build/dev/inj/op).

| corner | CM (V) | LVT Ron·W (Ω·um) | LVT Vth (V) | native Ron·W (Ω·um) | native Vth (V) |
|---|---|---|---|---|---|
| tt | 0.70 / 0.90 | 1,343 / 2,155 | 0.572 | 2,065 / 2,333 | -0.13 |
| slow | 0.70 / 0.90 | 2,447 / 4,787 | 0.512 | 3,275 / 3,708 | -0.21 |
| fast | 0.70 / 0.90 | 811 / 1,133 | 0.594 | 1,333 / 1,490 | -0.08 |
| slow_cold | 0.70 / 0.90 | 1,476 / 3,886 | 0.685 | 1,718 / 2,037 | 0.01 |

The native device costs more gate capacitance for the same resistance (l = 0.5 um against 0.15 um), and it starts to conduct as soon as its gate rises above the tank's lower node, near the crests of the swing. For the same β its crossing under the pulse is displaced more than an LVT switch's, so its spur at the null is a few dB worse (section 4).

## 3. Results by corner

The injection testbench (bench/injection_beta.py with bench/injector_dco.cir, schematic, width code 0) ran bias, dco_core, fine_pair, band_bank and the coil as committed at f1a7366, with the tank at band 32, fine 32, gain 8. The null is the offset of the tank crossing from the gate pulse centre once the tank has settled with the reference at exactly fosc/32 (positive when the crossing follows the centre), and the drive is vdd minus the tank common mode minus the switch threshold, both read at the crossing under the pulse. The spur is taken from the last 24 of 48 reference cycles at fosc/32, on rising and on falling crossings, and the worse is given. β comes from two runs at ±0.03 rad a cycle of drift about fosc/32, started at the null.

The table gives the figures at width code 0, with fast_hot (ff, 125 °C, 1.71 V) as a second development crossing. Every row is schematic with estimated wire loads, and each run folder is under build/dev/inj/real/.

| corner | drive (V) | CM (V) | Vth (V) | β | null (ps) | pulse (ps) | spur at the null (dBc) | amplitude (V) | ref_rx and injector (uW) | run folder |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.17 | 0.687 | -0.15 | 0.325 | +2.7 | 72.7 | -47.8 | 0.94 | 245 | w58_tt |
| slow | 1.12 | 0.738 | -0.22 | **0.185** | +7.9 | 94.7 | -48.5 | 0.81 | 215 | w58_slow |
| fast | 1.26 | 0.636 | -0.11 | 0.447 | +1.1 | 60.8 | -46.3 | 1.07 | 288 | w58_fast |
| slow_cold | 0.88 | 0.774 | 0.00 | 0.245 | +22.3 | 108.5 | **-39.1** | 0.55 | 207 | w58_slow_cold |
| fast_hot | 1.22 | 0.734 | -0.32 | 0.209 | -2.5 | 55.3 | -53.6 | 1.18 | 249 | w58_fast_hot |

The null lies inside the pulse at every corner, and its spread (-2.5 to 22.3 ps) is within the ±30 ps span that the architecture (section 2) sets for the strobe trim. The drive is 0.88 V or more everywhere. β misses the lower end of the window of 0.19 to 0.45 in the architecture's loop budget (section 4.2) at slow, and the spur misses the specification's -45 dBc stretch row and its -40 dBc limit at slow_cold. The null found from the two ratio runs agrees with the settled one within 0.5 ps at every corner.

The pulse at the gate of an idle injector with the tank held at 0.76 V (bench/injector_pulse.cir, tt, build/dev/inj/final_pulse_tt) is 75, 94, 98 and 110 ps wide at codes 0 to 3. The idle injector loads the tank with 27 fF and a loss of 440 kΩ (bench/injector_load.cir, tt, build/dev/inj/final_load_tt).

At tt the wider codes lower β, as the table below shows (build/dev/inj/real/w58_tt_codes), so the trim only weakens the injection and cannot raise β at slow.

| code | pulse (ps) | β | null (ps) | spur at the null (dBc) |
|---|---|---|---|---|
| 0 | 72.7 | 0.325 | +2.7 | -47.8 |
| 1 | 91.7 | 0.279 | +5.3 | -44.7 |
| 2 | 95.3 | 0.264 | +6.1 | -44.3 |
| 3 | 107.3 | 0.208 | +9.9 | -43.1 |

## 4. Failures

### 4.1 β spread wider than the window

With the committed dco_core the ratio between fast and slow is 2.41 (0.447 against 0.185), and the window 0.19 to 0.45 allows 2.37, so no switch width meets both ends at width code 0. At w = 60 um fast reached 0.461 (build/dev/inj/real/r3_fast), and at w = 56 um slow fell to 0.180 (build/dev/inj/real/r4_slow). The width of 58 um centres the spread on the window. The resistance of the native switch rises by 2.5 times from fast to slow (section 2), and the pulse widens only by 1.56 times (60.8 to 94.7 ps), so the pulse makes up for less than half of the switch. The fix is a pulse whose width follows the switch's resistance more closely, or a trim of width0 and width1 set per part. Neither was tried here.

### 4.2 Spur at the null at slow_cold

At slow_cold the pulse is 108.5 ps wide, 41 % of the tank period, and the null sits 22.3 ps after the pulse centre, so the crossing under the pulse moves by 9.9 ps (5.0 ps at tt) and the spur reaches -39.1 dBc. With dco_core as committed at d9a5499 the same crossing gave -39.9 dBc at β 0.28 (build/dev/inj/real/w60_slow_cold, recomputed on the crossing held by the pulse). The displacement grows with β times the pulse width, so the fix is a narrower pulse at the slow corners with a wider switch. A smaller base trim load (w = 0.42 um instead of 1.15 um) did not give one: code 0 then made no pulse at tt, while slow_cold still gave 72 ps at code 1 (build/dev/inj/pw). The amplitude at slow_cold (0.55 V) was not varied.

### 4.3 Slow driver edges with the native switch

The driver's last two stages were first cut to 8/16 and 16/32 um for the smaller gate. On the stand-in oscillator the pulse then reached 78 ps at fast and the spur -40.5 dBc at β 0.27 (build/dev/inj/s1/fast). The native switch conducts as soon as its gate passes the tank's lower node (about 0.3 V at the crest), so slow edges widen its on-time. With the first driver sizes restored the pulse was 61 ps and the spur -43.8 dBc at β 0.34 (build/dev/inj/var/A/fast).

### 4.4 Deep n-well diode stops the slow transient

With nfet_01v8_lvt (w = 24 um) in deep n-well, body on ct, the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn, 120 um², from ct to vdd) stopped the stand-in testbench at slow with a time step too small at 65 ps. The same deck without that diode ran (build/dev/inj/var/Cwd and Cnd). At tt the LVT switch gave β 0.26 with its null 6.3 ps out and -49.4 dBc at the null, against -44.3 dBc at β 0.21 for a 40 um native switch (build/dev/inj/var/C/tt and A/tt, stand-in oscillator, both crossings, β of the LVT switch from its two ratio runs at ±0.05 rad). The LVT option therefore keeps the better spur, but it could not be checked at slow here and it keeps only about 0.2 V of drive at slow_cold.

### 4.5 Testbench corrections

The ratio runs first used a drift of ±0.05 rad a cycle. A weak switch at slow could not hold that drift and the run slipped (build/dev/inj/var/A/slow), so the drift is now ±0.03 rad, and both runs start with the first pulse on the null found at fosc/32, which settles them within the 24 cycles. The first spur figures were taken on rising crossings while the pulse held the falling crossing, which left out the displaced crossing (-70.9 dBc instead of -49.2 dBc at slow, w60_slow). The spur is now measured on both crossings and the worse is reported. ngspice prints time to ten digits, so steps below that repeat a time, and those rows are dropped on reading.

Alternate pulses in every run differ by about 0.015 rad (0.6 ps) in the settled phase, which points to a modulation at half the reference frequency, outside the spur harmonics measured here. Its cause was not looked for.
