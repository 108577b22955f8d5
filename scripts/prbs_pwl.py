#!/usr/bin/env python3
"""Print a PRBS7 PWL source for an ngspice deck.

usage: prbs_pwl.py NAME PLUS MINUS RATE_GBPS

The source starts at the mid level for the operating point, sends the first bit
at time zero and repeats the 127-bit period for as long as the run lasts. Levels
and edges are the bench transmitter's corner parameters: a one is vdd (the line
idles high), a zero is vdd - 2 txswing, and every edge takes txedge.
"""

import sys


def prbs7():
    state = 0x7F
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def level(bit):
    return "{vdd}" if bit else "{vdd - 2 * txswing}"


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    name, plus, minus, rate = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
    ui = 1e-9 / rate
    bits = prbs7()
    points = [("0", "{vdd - txswing}"), ("{txedge / 2}", level(bits[0]))]
    for k in range(1, 128):
        points.append((f"{k * ui:.6g}", level(bits[k - 1])))
        points.append((f"{{{k * ui:.6g} + txedge}}", level(bits[k % 127])))
    points.append((f"{128 * ui:.6g}", level(bits[0])))
    print(f"{name} {plus} {minus} pwl(")
    for time, value in points:
        print(f"+ {time} {value}")
    print(f"+ ) r={ui:.6g}")


if __name__ == "__main__":
    main()
