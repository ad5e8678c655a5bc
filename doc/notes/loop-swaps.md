# Loop: stand-ins swapped for transistors one group at a time

The closed loop was first proved on behavioural stand-ins of every block (bench/behavioural/, development only: a tanh transconductor, ideal switched capacitors, an ideal switch for the injector and XSPICE dividers and sampler), with the logic in d_cosim. The groups were then swapped for their transistors, each run at tt with bench/loop.py --corner tt --behavioural LIST (1.2 us, schematic). The table gives what each swap changed. CPU is the whole bench, loop run included.

| run | transistors | locked | worst phase error | beta | spur | fine code start / settled | CPU |
|---|---|---|---|---|---|---|---|
| 0 | none | yes | 6.7 ps | 0.44 | -41.4 dBc | 32.6 / 28.5 | 168 s |
| 1 | bias, dco_core, band_bank | yes | 4.6 ps | 0.53 | -43.4 dBc | 30.4 / 26.8 | 727 s |
| 2 | 1 + ref_rx, injector | yes | 1.6 ps | 0.52 | -25.4 dBc | 10.0 / 3.0 | 1049 s |
| 3 | 2 + div2, div16 | yes | 2.1 ps | 0.51 | -25.4 dBc | 27.5 / 20.5 | 3692 s |
| 4 | 3 + bbpd, out_buffer | SWAP4 | | | | | |
| 5 | all (fine_pair too) | SWAP5 | | | | | |

- Run 1: the oscillator's own amplitude (1.1 V against 1.7 V on the stand-in) and band step did not disturb the loop; band 38 was chosen against 32.
- Run 2: the transistor injector pulls the tank by 6.8 MHz (doc/notes/loop-pull-spur.md), so the FTL settled 17 codes below the free-running lock code and the spur rose to -25.4 dBc. The first run of this group, at width code 1, did not lock at all: the wider pulse pulled the tank by about 12 MHz, beyond what the FTL could follow in 24 fast cycles, and the tank slipped every 150 to 200 ns. Width code 0 is used since.
- Run 3: the dividers' delay from the tank to div32r (about 580 ps) was taken up by the placement of the reference, with the stand-in detector's replica moved to match. The loop run's CPU rose from 920 s to 3190 s, because div2 and div16 add about 150 transistors that switch at 4 and 2 GHz.
- Before run 2 the bench measured beta from steady states at fixed codes, which did not settle under the pull (doc/notes/loop-injection-ratio.md); beta now comes from the step response in the loop.
