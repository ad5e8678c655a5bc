#!/usr/bin/env python3
# ==============================================================================
# divider_state.py          initial conditions that preset div2 and div16
# ==============================================================================
"""Initial conditions that start div2 and div16 in a chosen state without reset.

The state n (0 to 31) counts clk4 periods.  It is the Johnson state s and the
level of d2 just after the clk4 rising edge that made them:

    n = 2 s + 1 - d2   (mod 32)

so n is even while d2 is high.  The lines assume that the tank rises through
its differential zero crossing at t = 0 (both nodes at vdd), so that clk4 is
low and its next rising edge, edge 1, comes one input-stage delay later.  Every
storage node is set to its settled value for that phase, the clock chains are
set low, and the sampling flops in div16 hold the state before n, which is
what they caught on the last clk4 edge.  rst must be low and the self-biased
input nodes are left to the operating point, which puts them on their
threshold as at a zero crossing.

div32r rises after the sampling edge that follows clk4 rising edge k, with k
set by the state as below.  At tt and 4 GHz, state 0 (k = 1) gives its first
div32r edge 0.55 ns after t = 0, and each step in k adds one clk4 period.  The
input coupling capacitors settle over the first 10 ns, which moves the edges
by up to 30 ps.

    state n   k  |  state n   k  |  state n   k  |  state n   k
    -------  --- |  -------  --- |  -------  --- |  -------  ---
        0     1  |      8    25  |     16    17  |     24     9
        1    32  |      9    24  |     17    16  |     25     8
        2    31  |     10    23  |     18    15  |     26     7
        3    30  |     11    22  |     19    14  |     27     6
        4    29  |     12    21  |     20    13  |     28     5
        5    28  |     13    20  |     21    12  |     29     4
        6    27  |     14    19  |     22    11  |     30     3
        7    26  |     15    18  |     23    10  |     31     2
"""

import argparse
import sys

STATES = 32


def edge_of_state(state):
    """clk4 rising edge (1 to 32 after t = 0) whose sample raises div32r."""
    return (1 - state) % STATES or STATES


def split(state):
    """Johnson state and d2 level of a divider state."""
    if not 0 <= state < STATES:
        raise ValueError(f"divider state {state} is outside 0..{STATES - 1}")
    level = 1 - state % 2
    return ((state - 1 + level) // 2) % 16, level


def johnson_bits(johnson):
    """Bits j0..j7 of a Johnson state 0..15."""
    if johnson <= 8:
        return [int(index < johnson) for index in range(8)]
    return [int(index >= johnson - 8) for index in range(8)]


def ic_lines(div2_path, div16_path, state, vdd):
    """.ic lines that put div2 and div16 in state 0..31 at t = 0."""
    johnson, level = split(state)
    bits = johnson_bits(johnson)
    held_johnson, held_level = split((state - 1) % STATES)
    held = johnson_bits(held_johnson)
    nodes = {}

    def put(path, node, value):
        nodes[f"{path}.{node}"] = vdd if value else 0.0

    # input chain before the rising clk4 edge
    for node, value in (("s5", 1), ("s2", 0), ("s3", 1)):
        put(div2_path, node, value)

    # divide-by-2 flop with clk4 low
    put(div2_path, "d2q", level)
    put(div2_path, "t1", 1 - level)
    put(div2_path, "t2", 1)
    for node, value in (("d2x", 1 - level), ("d2y", level), ("d2z", 1 - level)):
        put(div2_path, node, value)

    # counter flops on d2
    for index in range(8):
        data = bits[index - 1] if index else 1 - bits[7]
        flop = f"{div16_path}.xj{index}"
        put(div16_path, f"jb{index}", 1 - bits[index])
        put(div16_path, f"j{index}", bits[index])
        if level:
            put(flop, "s1", 0 if data else 1 - bits[index])
            put(flop, "s2", bits[index])
        else:
            put(flop, "s1", 1 - data)
            put(flop, "s2", 1)

    # reset released
    for node, value in (("rstb", 1), ("rsq", 1), ("rn", 0), ("rb", 1)):
        put(div16_path, node, value)
    put(f"{div16_path}.xrsync", "s1", 1)

    # sampling clock and delayed parity
    for node, value in (("c1", 1), ("c2", 0), ("c3", 1), ("c4", 0), ("c7", 1),
                        ("clk4d", 0)):
        put(div16_path, node, value)
    for node, value in (("e1", 1 - level), ("e2", level), ("d2rb", 1 - level)):
        put(div16_path, node, value)

    # sampling flops hold the state before
    # The ports (clk4, d2, div32r, phase0..8) follow from their drivers.
    samples = [(f"xs{index}", 1 - bits[index], held[index], f"sq{index}", f"sa{index}")
               for index in range(8)]
    samples.append(("xs8", 1 - level, held_level, "sq8", "sa8"))
    samples.append(("xrt", 1 - bits[7], held[7], "rtq", None))
    for flop, data, value, output, buffer in samples:
        put(f"{div16_path}.{flop}", "s1", 1 - data)
        put(f"{div16_path}.{flop}", "s2", 1)
        put(div16_path, output, value)
        if buffer:
            put(div16_path, buffer, 1 - value)

    return [f".ic v({node})={value:g}" for node, value in nodes.items()]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("state", type=int, help="divider state 0..31")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--div2", default="xdiv2", help="instance path of div2")
    parser.add_argument("--div16", default="xdiv16", help="instance path of div16")
    parser.add_argument("--output", help="file to write (default standard output)")
    args = parser.parse_args()
    lines = [f"* divider preset, state {args.state}"]
    lines += ic_lines(args.div2, args.div16, args.state, args.vdd)
    lines.append(f".csparam preset_edge={edge_of_state(args.state)}")
    text = "\n".join(lines) + "\n"
    if args.output:
        with open(args.output, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
