"""Write a copy of the shaper with its resistors scaled, for the train with a slower shaper.

usage: python3 benches/slow_shaper.py FACTOR OUTPUT
"""

import re
import sys

SIGNAL = re.compile(r"^(XR1_|XRp_|XRa_|XRb_|XRx|XRy)\S*\s")


def scaled(text, factor):
    lines = []
    for line in text.splitlines():
        if SIGNAL.match(line):
            line = re.sub(r"\bl=([0-9.]+)u", lambda match: f"l={float(match.group(1)) * factor:.2f}u", line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    factor, output = float(sys.argv[1]), sys.argv[2]
    with open("circuits/shaper.spice") as source:
        text = source.read()
    result = scaled(text, factor)
    if result.count("\n") != text.count("\n") + (0 if text.endswith("\n") else 1) or result == text:
        sys.exit("slow_shaper: nothing was scaled")
    with open(output, "w") as target:
        target.write(f"* shaper with its resistors scaled by {factor:g}, written by benches/slow_shaper.py\n" + result)
