# ==============================================================================
# oscdeck.py                stepped-code decks of the oscillator and its loads
# ==============================================================================
"""Deck text for the oscillator (bias, tap_reg, dco_core, fine_pair and
band_bank on the coil) with its next stages on the tank (the idle injector,
div2's input network or div2 itself, out_buffer with its pads' load), whose
codes step from segment to segment as the logic's outputs would."""

from loopdeck import kick, wrap

OSCILLATOR = ["bias", "tap_reg", "dco_core", "fine_pair", "band_bank"]
LOADS = ["injector", "div2", "out_buffer"]
CELLS = OSCILLATOR + LOADS

FINE = [f"fine{k}" for k in range(64)]
BAND = [f"band{k}" for k in range(6)]
GAIN = [f"gain{k}" for k in range(4)]

MAX_STEP = 5e-12            # 50 steps a 4 GHz cycle
CODE_EDGE = 100e-12         # logic cell output edge
CODE_OHMS = 500             # logic cell output resistance
OUTPUT_LOAD = "50f"         # each out_buffer pad
KICK = 0.1e-9               # charge into the tank that starts it

def code_bits(band, fine, gain):
    """Levels (0 or 1) of every code bit: band and gain binary, fine a
    thermometer with the bits below the code high."""
    if not (0 <= band <= 63 and 0 <= fine <= 64 and 0 <= gain <= 15):
        raise ValueError(f"code out of range: band {band}, fine {fine}, gain {gain}")
    bits = {name: (band >> k) & 1 for k, name in enumerate(BAND)}
    bits |= {name: int(k < fine) for k, name in enumerate(FINE)}
    bits |= {name: (gain >> k) & 1 for k, name in enumerate(GAIN)}
    return bits


def code_drivers(segments, vdd):
    """One PWL source and 500 ohm a bit.  segments is a list of (start, band,
    fine, gain) in time order; each bit moves with a 100 ps edge at the start
    of the segment that changes it."""
    if not segments or segments[0][0] != 0:
        raise ValueError("the first segment must start at 0")
    levels = [(start, code_bits(band, fine, gain)) for start, band, fine, gain in segments]
    lines = []
    for name in BAND + FINE + GAIN:
        points = [(0.0, levels[0][1][name])]
        for start, bits in levels[1:]:
            if bits[name] != points[-1][1]:
                points += [(start, points[-1][1]), (start + CODE_EDGE, bits[name])]
        if len(points) == 1:
            lines.append(f"Vc_{name} c_{name} 0 {points[0][1] * vdd:.4g}")
        else:
            words = " ".join(f"{time:.6e} {level * vdd:.4g}" for time, level in points)
            lines.append(f"Vc_{name} c_{name} 0 PWL({words})")
        lines.append(f"Rc_{name} c_{name} {name} {CODE_OHMS}")
    return "\n".join(lines)


DIV2 = """Xdiv2 tankp tankn clk4 d2 ib_div vsupply 0 div2
* div16 stands as the gate load of its clock inputs: one inverter on clk4,
* eight flops of 2.76 um of clock gate and one inverter on d2.  It runs at
* twice the cost of all the rest and loads only div2.
Cgclk4 clk4 0 2f
Cgd2 d2 0 35f
Cwclk4 clk4 0 8f
Cwd2 d2 0 5f
"""

DIV2_INPUT = """* div2 stands as its input network: the coupling MIMs into the input
* pair's gates, returned to vdd.  Its dividers switch at 2 and 4 GHz and
* cost a fifth of the deck's CPU, while they load only clk4 and d2.  The
* gate is 7.2 um where the pair's is 4 um, for its Miller part: at tt,
* band 28 and gain 8, slow at band 11 and fast at band 51 the tank then
* runs within 0.2 MHz of the real div2.
Xdcp tankp gdp sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
Xdcn tankn gdn sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
Xdrp vsupply gdp 0 sky130_fd_pr__res_xhigh_po w=0.35 l=6.0
Xdrn vsupply gdn 0 sky130_fd_pr__res_xhigh_po w=0.35 l=6.0
Xdgp 0 gdp 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6
Xdgn 0 gdn 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6
XLdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
"""


def deck(title, header, netlist, vdd, segments, tstop, save, initial=(), div2=False):
    """The oscillator deck.  A charge into the tank starts it from the
    operating point, with initial's .ic lines if any.  div2 stands as its
    input network unless div2 is True."""
    fine = " ".join(FINE)
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             ".include bench/coil.spice",
             "",
             f"Vdd vsupply 0 {vdd}",
             "Xcoil tankp tankn ct 0 coil",
             "Xbias vsupply 0 ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3 bias",
             "Xtap ct vsupply 0 ib_tap tap_reg",
             "Xcore tankp tankn vsupply 0 ib_core dco_core",
             "Xfine tankp tankn vsupply 0 ib_fine\n" + wrap(fine.split()) + "\n+ fine_pair",
             "Xband tankp tankn vsupply 0 band0 band1 band2 band3 band4 band5 band_bank",
             "",
             "* next stages on the tank, idle where the loop would drive them",
             "Rref ref_clk 0 50",
             "Rinj inj_en 0 500",
             "Rw0 width0 0 500",
             "Rw1 width1 0 500",
             "Xinj ref_clk tankp tankn inj_en width0 width1 vsupply 0 injector",
             DIV2 if div2 else DIV2_INPUT,
             "Xout tankp tankn outp outn ib_buf vsupply 0 out_buffer",
             f"Cpadp outp 0 {OUTPUT_LOAD}",
             f"Cpadn outn 0 {OUTPUT_LOAD}",
             "Cwtankp tankp 0 30f",
             "Cwtankn tankn 0 30f",
             "Cwtap ib_tap 0 10f",
             "",
             code_drivers(segments, vdd)]
    lines.append(kick(KICK))
    lines += list(initial)
    vectors = " ".join(save)
    lines += [".options method=trap klu",
              f".tran {MAX_STEP:.3e} {tstop:.6e} 0 {MAX_STEP:.3e}",
              ".control",
              f"save {vectors}",
              "run",
              "set wr_singlescale",
              "set numdgt=15",
              f"wrdata wave.dat {vectors}",
              "rusage time",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
