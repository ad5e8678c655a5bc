* ==============================================================================
* fine_pair.spice           behavioural stand-in: 64 equal fine units
* ==============================================================================
* Each unit adds 0.314 fF across the tank, about 400 kHz at 4.0 GHz.
.subckt fine_pair tankp tankn vdd vss ib_fine
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22
+ fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44
+ fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55
+ fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
.param cunit=0.314f itail=1.9m vlin=0.15
Bneg   tankn tankp I = {itail}*tanh((v(tankp)-v(tankn))/{vlin})
Cf0   tankp xf0 {cunit}
Sf0   xf0 tankn fine0 vss sw
Cf1   tankp xf1 {cunit}
Sf1   xf1 tankn fine1 vss sw
Cf2   tankp xf2 {cunit}
Sf2   xf2 tankn fine2 vss sw
Cf3   tankp xf3 {cunit}
Sf3   xf3 tankn fine3 vss sw
Cf4   tankp xf4 {cunit}
Sf4   xf4 tankn fine4 vss sw
Cf5   tankp xf5 {cunit}
Sf5   xf5 tankn fine5 vss sw
Cf6   tankp xf6 {cunit}
Sf6   xf6 tankn fine6 vss sw
Cf7   tankp xf7 {cunit}
Sf7   xf7 tankn fine7 vss sw
Cf8   tankp xf8 {cunit}
Sf8   xf8 tankn fine8 vss sw
Cf9   tankp xf9 {cunit}
Sf9   xf9 tankn fine9 vss sw
Cf10   tankp xf10 {cunit}
Sf10   xf10 tankn fine10 vss sw
Cf11   tankp xf11 {cunit}
Sf11   xf11 tankn fine11 vss sw
Cf12   tankp xf12 {cunit}
Sf12   xf12 tankn fine12 vss sw
Cf13   tankp xf13 {cunit}
Sf13   xf13 tankn fine13 vss sw
Cf14   tankp xf14 {cunit}
Sf14   xf14 tankn fine14 vss sw
Cf15   tankp xf15 {cunit}
Sf15   xf15 tankn fine15 vss sw
Cf16   tankp xf16 {cunit}
Sf16   xf16 tankn fine16 vss sw
Cf17   tankp xf17 {cunit}
Sf17   xf17 tankn fine17 vss sw
Cf18   tankp xf18 {cunit}
Sf18   xf18 tankn fine18 vss sw
Cf19   tankp xf19 {cunit}
Sf19   xf19 tankn fine19 vss sw
Cf20   tankp xf20 {cunit}
Sf20   xf20 tankn fine20 vss sw
Cf21   tankp xf21 {cunit}
Sf21   xf21 tankn fine21 vss sw
Cf22   tankp xf22 {cunit}
Sf22   xf22 tankn fine22 vss sw
Cf23   tankp xf23 {cunit}
Sf23   xf23 tankn fine23 vss sw
Cf24   tankp xf24 {cunit}
Sf24   xf24 tankn fine24 vss sw
Cf25   tankp xf25 {cunit}
Sf25   xf25 tankn fine25 vss sw
Cf26   tankp xf26 {cunit}
Sf26   xf26 tankn fine26 vss sw
Cf27   tankp xf27 {cunit}
Sf27   xf27 tankn fine27 vss sw
Cf28   tankp xf28 {cunit}
Sf28   xf28 tankn fine28 vss sw
Cf29   tankp xf29 {cunit}
Sf29   xf29 tankn fine29 vss sw
Cf30   tankp xf30 {cunit}
Sf30   xf30 tankn fine30 vss sw
Cf31   tankp xf31 {cunit}
Sf31   xf31 tankn fine31 vss sw
Cf32   tankp xf32 {cunit}
Sf32   xf32 tankn fine32 vss sw
Cf33   tankp xf33 {cunit}
Sf33   xf33 tankn fine33 vss sw
Cf34   tankp xf34 {cunit}
Sf34   xf34 tankn fine34 vss sw
Cf35   tankp xf35 {cunit}
Sf35   xf35 tankn fine35 vss sw
Cf36   tankp xf36 {cunit}
Sf36   xf36 tankn fine36 vss sw
Cf37   tankp xf37 {cunit}
Sf37   xf37 tankn fine37 vss sw
Cf38   tankp xf38 {cunit}
Sf38   xf38 tankn fine38 vss sw
Cf39   tankp xf39 {cunit}
Sf39   xf39 tankn fine39 vss sw
Cf40   tankp xf40 {cunit}
Sf40   xf40 tankn fine40 vss sw
Cf41   tankp xf41 {cunit}
Sf41   xf41 tankn fine41 vss sw
Cf42   tankp xf42 {cunit}
Sf42   xf42 tankn fine42 vss sw
Cf43   tankp xf43 {cunit}
Sf43   xf43 tankn fine43 vss sw
Cf44   tankp xf44 {cunit}
Sf44   xf44 tankn fine44 vss sw
Cf45   tankp xf45 {cunit}
Sf45   xf45 tankn fine45 vss sw
Cf46   tankp xf46 {cunit}
Sf46   xf46 tankn fine46 vss sw
Cf47   tankp xf47 {cunit}
Sf47   xf47 tankn fine47 vss sw
Cf48   tankp xf48 {cunit}
Sf48   xf48 tankn fine48 vss sw
Cf49   tankp xf49 {cunit}
Sf49   xf49 tankn fine49 vss sw
Cf50   tankp xf50 {cunit}
Sf50   xf50 tankn fine50 vss sw
Cf51   tankp xf51 {cunit}
Sf51   xf51 tankn fine51 vss sw
Cf52   tankp xf52 {cunit}
Sf52   xf52 tankn fine52 vss sw
Cf53   tankp xf53 {cunit}
Sf53   xf53 tankn fine53 vss sw
Cf54   tankp xf54 {cunit}
Sf54   xf54 tankn fine54 vss sw
Cf55   tankp xf55 {cunit}
Sf55   xf55 tankn fine55 vss sw
Cf56   tankp xf56 {cunit}
Sf56   xf56 tankn fine56 vss sw
Cf57   tankp xf57 {cunit}
Sf57   xf57 tankn fine57 vss sw
Cf58   tankp xf58 {cunit}
Sf58   xf58 tankn fine58 vss sw
Cf59   tankp xf59 {cunit}
Sf59   xf59 tankn fine59 vss sw
Cf60   tankp xf60 {cunit}
Sf60   xf60 tankn fine60 vss sw
Cf61   tankp xf61 {cunit}
Sf61   xf61 tankn fine61 vss sw
Cf62   tankp xf62 {cunit}
Sf62   xf62 tankn fine62 vss sw
Cf63   tankp xf63 {cunit}
Sf63   xf63 tankn fine63 vss sw
.model sw sw (vt=0.9 vh=0.01 ron=1 roff=1e12)
.ends fine_pair
