# Injector: native switch on the tank at 1.15 V

## 1. Design

The switch is one native NMOS device (nfet_03v3_nvt, w = 63 um, l = 0.5 um, 16 fingers) with its drain on tankp and its source on tankn, and no coupling capacitors. Its gate is pulsed from vss to vdd by the plain pulse generator of the first cut (input gate, two-inverter width delay, NAND and a three-stage taper), so the pulse width follows the gates' own delay over the corners. The enable latch and the 2-bit width trim are unchanged, and width code 0 is the code in use. The ports are those of the first cut and are listed below.

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock from ref_rx |
| tankp, tankn | inout | tank nodes, switch drain and source |
| inj_en | in | injection enable, latched while ref_clk is low |
| width0, width1 | in | pulse width trim |
| vdd, vss | supply | 1.8 V and ground |

## 2. Sizing

With the coil's centre tap at 0.64 of vdd the switch's drive at the zero crossing follows vdd alone, so its resistance spreads only with process and temperature. The kit's figures for the native device with its source at 0.64 of vdd are given below (sizing tables, native switch).

| corner | vdd (V) | source (V) | Vth (V) | Ron·W (Ω·um) | Cgg (fF/um) |
|---|---|---|---|---|---|
| tt | 1.80 | 1.152 | -0.102 | 2,957 | 1.10 |
| slow | 1.71 | 1.094 | -0.189 | 4,432 | 1.09 |
| fast | 1.89 | 1.210 | -0.053 | 1,965 | 1.12 |
| slow_cold | 1.71 | 1.094 | 0.040 | 2,675 | 1.11 |
| fast_hot | 1.71 | 1.094 | -0.303 | 3,537 | 1.10 |

β is nearly proportional to the switch's width on this tank, and a 70 um switch had given 0.228 at slow and 0.455 at fast with ct held the same way, so 63 um places slow near 0.21 and fast near 0.41 inside the window of 0.19 to 0.45 (architecture, section 4.2). The switch is 47 Ω at tt and loads the driver with about 70 fF.

## 3. Results by corner

The injection testbench (bench/injection_beta.py with bench/injector_dco.cir, schematic with estimated wire loads) runs ref_rx, the injector, bias, tap_reg, dco_core, fine_pair, band_bank and the coil at band 32, fine 32 and gain 8, with the div2 and out_buffer inputs as capacitive loads. tap_reg holds ct on transistors, dco_core is the LVT version on its tail and the bias is on n+ diffusion. Two sets of cells were run. In the first, fine_pair was pair B on nfet_01v8. The second is the cells as they now stand, with pair A at w = 96 um and pair B on nfet_01v8_lvt with its wider tails, and only this set was run at the crossings. β comes from two runs at ±0.03 rad a cycle of drift about fosc/32, started at the null. The null is the offset of the tank crossing from the gate pulse's centre with the reference at exactly fosc/32 (positive when the crossing follows the centre). The drive is vdd less the tank's common mode and the switch's threshold at the crossing under the pulse. The spur is taken from the last 24 of 48 reference cycles at fosc/32, on rising and falling crossings, and the worse is given.

The first table gives the figures at width code 0 with tap_reg holding ct on the first set of cells. Each run folder is under build/dev/inj/, and the CPU time is that of the whole run at the corner (free-running run, the run at the null and the two ratio runs).

| corner | ct (V) | drive (V) | β | bandwidth (MHz) | null (ps) | pulse (ps) | spur at the null (dBc) | amplitude (V) | CPU (min) | run folder |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.155 | 0.768 | 0.300 | 7.12 | -0.2 | 74.6 | -49.1 | 0.86 | 22.9 | b1_tt |
| slow | 1.099 | 0.787 | 0.205 | 4.32 | +2.1 | 96.9 | -51.4 | 0.71 | 28.6 | b1_slow |
| fast | 1.213 | 0.776 | 0.391 | 10.51 | -0.4 | 62.7 | -46.1 | 0.97 | 31.3 | b1_fast |

The second table gives the same figures on the cells as they now stand, at all five corners. Each run folder is under build/dev/inj3/, and one run at a corner cost 9.6 to 12.2 CPU-minutes.

| corner | ct (V) | drive (V) | β | bandwidth (MHz) | null (ps) | pulse (ps) | spur at the null (dBc) | amplitude (V) | CPU (min) | run folder |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.155 | 0.766 | 0.296 | 6.98 | -0.7 | 74.7 | -49.2 | 0.84 | 21.9, four codes | w_tt |
| slow | 1.099 | 0.790 | 0.201 | 4.20 | +0.1 | 96.9 | -51.7 | 0.71 | 12.0 | c3_slow |
| fast | 1.213 | 0.771 | 0.394 | 10.53 | -0.5 | 62.8 | -46.8 | 0.92 | 12.2 | c3_fast |
| slow_cold | 1.097 | 0.581 | 0.303 | 6.79 | +9.7 | 109.8 | -45.3 | 0.62 | 10.9 | c2_slow_cold |
| fast_hot | 1.103 | 0.903 | 0.206 | 4.82 | -2.6 | 56.9 | -53.5 | 0.94 | 9.6 | c2_fast_hot |

β lies within 0.19 to 0.45, the drive is 0.15 V or more, the null lies inside the pulse and the spur at the null meets -45 dBc at each corner in both tables. At the crossings β is only reported, and both values happen to lie inside the window as well. The settled null and the null fitted from the two ratio runs agree within 0.5 ps, apart from fast_hot, where they differ by 1.0 ps. On the present cells β spreads 1.96 to 1 between fast and slow, against the 2.37 that the window allows, and slow keeps only 0.011 above the lower edge. fast_hot gives 0.206, below the 0.23 expected from the 70 um trial. With tap_reg, the LVT dco_core and the n+ diffusion bias, β of the first set is 0.016 lower at tt and 0.004 lower at slow than with the ideal source and the earlier cells below, and ct sits 3 to 5 mV higher.

slow_cold meets the spur limit by only 0.3 dB. Its spur comes from a single crossing, the rising crossing under the pulse, which the switch moves 7.2 ps early against the mean of its two neighbours (c4_slow_cold, schematic). One displaced crossing in 32 spreads its spur evenly over the reference harmonics, so the spur is close to 20·log10(2π·fosc·δ/32) for a step δ. That relation gives -45.5 dBc from the step alone, and -45 dBc allows a step of 7.6 ps at 3.79 GHz. The falling crossings lie half a period from the pulse and give the smaller spur. slow_cold has the longest pulse (110 ps, 0.42 of the tank period), the lowest drive (0.58 V) and the null farthest from the pulse centre (+9.7 ps), while at fast_hot the largest step, on the worse falling crossings, is +0.6 ps (c4_fast_hot). The c4 runs repeat the c2 runs with the step printed and give the same figures. Because every figure is met, the cell was not changed. A 70 um switch with ct held by an ideal source gave -44.8 dBc here, so the switch has no room to grow unless the crossing under the pulse is moved less.

Before tap_reg existed the same testbench held ct with an ideal source at 0.64 of vdd and 5 pF of MIM on ct, with the tail version of dco_core (pair A on nfet_01v8) and the bias on high-resistance poly. The figures at width code 0 are given below. At fast the run was stopped after the run at the null, when tap_reg became available, so β was not measured there.

| corner | ct (V) | drive (V) | β | null (ps) | pulse (ps) | spur at the null (dBc) | amplitude (V) | CPU (min) | run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.152 | 0.775 | 0.316 | +2.4 | 74.6 | -50.8 | 0.85 | 39.2, four codes | a1_tt |
| slow | 1.094 | 0.795 | 0.209 | +4.3 | 96.9 | -51.1 | 0.70 | 22.0, two codes | a1_slow |
| fast | 1.210 | 0.785 | not run | +1.1 | 62.7 | -48.0 | 0.98 | stopped | a1_fast |

## 4. β against pulse width

Every code above 0 lengthens the pulse, and β falls with it wherever it was measured, so code 0 sits nearest each corner's peak. The sweep was run with ct held by the ideal source on the earlier cells (build/dev/inj/), at every code at tt and at codes 0 and 3 at slow, and with tap_reg on the present cells (build/dev/inj3/) at every code at tt. The table below gives β against the pulse width at the gate.

| corner | code 0 | code 1 | code 2 | code 3 | run folder |
|---|---|---|---|---|---|
| tt | 74.6 ps: 0.316 | 93.7 ps: 0.281 | 97.3 ps: 0.267 | 109.4 ps: 0.212 | a1_tt |
| slow | 96.9 ps: 0.209 | not run | not run | 139.8 ps: not held | a1_slow |
| tt, tap_reg | 74.7 ps: 0.296 | 93.8 ps: 0.248 | 97.4 ps: 0.230 | 109.6 ps: 0.152 | w_tt |

At slow, code 3 gives a 140 ps pulse, more than half the tank period. Its run with the reference 0.03 rad a cycle slow of the tank still slipped by 0.024 rad a cycle over its last ten cycles, so the pulse held almost none of that drift and no β could be fitted. The width trim can therefore only weaken the injection, as in the first cut. With tap_reg and the present cells β falls faster with the width than with the ideal source, and code 3 takes tt below 0.19.

The pulse at the gate of an idle injector with the tank nodes held at 0.64 of vdd (bench/injector_pulse.cir, tt, pulse_tt) is 76.8, 95.8, 99.4 and 111.3 ps wide at codes 0 to 3, and it reaches 1.86 V or more.

The idle injector loads each tank node and ref_clk as given below (bench/injector_load.cir, tank nodes held at 0.64 of vdd, schematic, run folders build/dev/inj3/load_CORNER, a few CPU-seconds each).

| corner | tank load (fF) | tank loss (kΩ) | ref_clk load (fF) |
|---|---|---|---|
| tt | 24.5 | 766 | 5.3 |
| slow | 28.1 | 378 | 5.3 |
| fast | 23.5 | 1,097 | 5.4 |
| slow_cold | 24.5 | 683 | 5.3 |
| fast_hot | 29.1 | 349 | 5.4 |

## 5. Open points

The crossings were run with tap_reg on the present cells only, not with the ideal source. tt, slow and fast were rerun on the same cells, so the second table in section 3 holds all five corners on one set of cells. The margins left are small in two places: β at slow is 0.011 above the window, and the spur at the null at slow_cold is 0.3 dB below -45 dBc.

The width sweep with tap_reg was run at tt only, not at slow, fast or the crossings. The idle load testbench was run at every corner. The stand-in oscillator testbench (bench/injector.cir) still holds ct with an ideal source. Every figure comes from the schematic with estimated wire loads, and no extracted layout was run.
