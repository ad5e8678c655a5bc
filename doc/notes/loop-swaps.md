# Loop: stand-ins swapped for transistors one group at a time

The closed loop was first proved on behavioural stand-ins of every block (bench/behavioural/, development only: a tanh transconductor, ideal switched capacitors, an ideal switch for the injector and XSPICE dividers and sampler), with the logic in d_cosim. The groups were then swapped for their transistors, each run at tt with bench/loop.py --corner tt --behavioural LIST (1.2 us, schematic). The table gives what each swap changed. CPU is the whole bench, loop run included.

| run | transistors | locked | worst phase error | beta | spur | fine code start / settled | CPU |
|---|---|---|---|---|---|---|---|
| 0 | none | yes | 6.7 ps | 0.44 | -41.4 dBc | 32.6 / 28.5 | 168 s |
| 1 | bias, dco_core, band_bank | yes | 4.6 ps | 0.53 | -43.4 dBc | 30.4 / 26.8 | 727 s |
| 2 | 1 + ref_rx, injector | yes | 1.6 ps | 0.52 | -25.4 dBc | 10.0 / 3.0 | 1049 s |
| 3 | 2 + div2, div16 | yes | 2.1 ps | 0.51 | -25.4 dBc | 27.5 / 20.5 | 3692 s |
| 4 | 3 + bbpd, out_buffer | yes | 8.5 ps | 0.34 | -29.3 dBc | 31.4 / 30.7 | 5222 s |
| 5 | all (fine_pair too) | yes | 5.8 ps | 0.32 | -28.7 dBc | 21.4 / 20.2 | 6543 s |

- Run 1: the oscillator's own amplitude (1.1 V against 1.7 V on the stand-in) and band step did not disturb the loop; band 38 was chosen against 32.
- Run 2: the transistor injector pulls the tank by 6.8 MHz (doc/notes/loop-pull-spur.md), so the FTL settled 17 codes below the free-running lock code and the spur rose to -25.4 dBc. The first run of this group, at width code 1, did not lock at all: the wider pulse pulled the tank by about 12 MHz, beyond what the FTL could follow in 24 fast cycles, and the tank slipped every 150 to 200 ns. Width code 0 is used since.
- Run 3: the dividers' delay from the tank to div32r (about 580 ps) was taken up by the placement of the reference, with the stand-in detector's replica moved to match. The loop run's CPU rose from 920 s to 3190 s, because div2 and div16 add about 150 transistors that switch at 4 and 2 GHz.
- Run 4: with the transistor detector, div32r and the strobe still differed by 48.5 ps once the reference was placed, and the strobe trim took up only 14 ps of it (code 15), so the FTL settled with the tank 7.9 ps from the pulse centre, inside the 12.5 ps window. The strobe replica therefore misses the injector and divider path by about 48 ps at tt in the loop, against the 0 ps of the detector's own path bench. The loop run's CPU was 4578 s.
- Run 5: with the PMOS-varactor fine pair the amplitude fell to 0.65 V and the fine step rose to 481 kHz; the loop locked with a mean frequency 7.2 ppm off, 16.6 mW of analog power and the same 34 ps strobe offset. The loop run alone took 5784 s of CPU (doc/notes/loop-run-cost.md).
- Before run 2 the bench measured beta from steady states at fixed codes, which did not settle under the pull (doc/notes/loop-injection-ratio.md); beta now comes from the step response in the loop.
