* ==============================================================================
* hodpulse.spice            top level of the hodpulse clock multiplier
* ==============================================================================
* The coil is not part of the IP: tankp, tankn and its centre tap ct are its
* pads.  The logic is not part of this netlist either: its ports are the
* digital ones below.

.subckt hodpulse
+ ref tankp tankn outp outn clk_logic early phase0 phase1 phase2 phase3 phase4
+ phase5 phase6 phase7 phase8 band0 band1 band2 band3 band4 band5 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24
+ fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35
+ fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine63 gain0 gain1 gain2 gain3 trim0
+ trim1 trim2 trim3 width0 width1 inj_en div_rst ct vdd vss

* ------------------------------------------------------------------------------
* Bias and oscillator
* ------------------------------------------------------------------------------
xbias      vdd vss ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3 bias
xtap       ct vdd vss ib_tap tap_reg
xcore      tankp tankn vdd vss ib_core dco_core
xfine      tankp tankn vdd vss ib_fine
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22
+ fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44
+ fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55
+ fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine_pair
xband      tankp tankn vdd vss band0 band1 band2 band3 band4 band5 band_bank

* ------------------------------------------------------------------------------
* Reference, injection and detector
* ------------------------------------------------------------------------------
xrefrx     ref ref_clk clk_logic vdd vss ref_rx
xinj       ref_clk tankp tankn inj_en width0 width1 vdd vss injector
xbbpd      ref_clk div32r trim0 trim1 trim2 trim3 early vdd vss bbpd

* ------------------------------------------------------------------------------
* Dividers and output
* ------------------------------------------------------------------------------
xdiv2      tankp tankn clk4 d2 ib_div vdd vss div2
xdiv16     clk4 d2 ref_clk div32r phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 div_rst vdd vss div16
xout       tankp tankn outp outn ib_buf vdd vss out_buffer

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------
Cwref      ref_clk    vss  20f    $ wire estimate, ref_rx to injector, bbpd and div16
Cwdiv      div32r     vss  10f    $ wire estimate, div16 to bbpd
Cwclk4     clk4       vss  8f     $ wire estimate, div2 to div16
Cwd2       d2         vss  5f     $ wire estimate, div2 to div16
Cwtankp    tankp      vss  30f    $ wire estimate, tank bus to five blocks
Cwtankn    tankn      vss  30f    $ wire estimate, tank bus to five blocks
Cwib_tap   ib_tap     vss  10f    $ wire estimate, bias to tap_reg
.ends hodpulse
