"""Wiring capacitance of the slice's bitline pairs, from Magic's extraction of the slice."""
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PAIRS = [("BL0", "BLB0", 1.0), ("BL1", "BLB1", 2.0), ("BL2", "BLB2", 2.0), ("BL3", "BLB3", 2.0)]


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def net_capacitance(path):
    total = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("C"):
                continue
            farads = value(fields[3])
            total[fields[1]] += farads
            total[fields[2]] += farads
    return total


def main(path):
    total = net_capacitance(path)
    print("bitline pair   wiring (fF)        difference (fF)  aim (fF)")
    worst = 0
    for line, line_bar, aim in PAIRS:
        if line not in total or line_bar not in total:
            print(f"{path} holds no capacitance on {line} or {line_bar}", file=sys.stderr)
            return 1
        a = total[line] * 1e15
        b = total[line_bar] * 1e15
        mark = "" if abs(a - b) <= aim else "  over"
        print(f"{line:5s} {line_bar:5s}  {a:7.2f} {b:7.2f}    {a - b:+7.2f}          {aim:.1f}{mark}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
