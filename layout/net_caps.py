import argparse
import re
from collections import defaultdict

# Nets that must match, as (stage A or left, stage B or right)
PAIRS = [
    ("a", "b"),
    ("Y", "YB"),
    ("xstage_a_s", "xstage_a_sb"),
    ("xstage_b_s", "xstage_b_sb"),
    ("xstage_a_s", "xstage_b_s"),
    ("xstage_a_sb", "xstage_b_sb"),
    ("xstage_a_dp", "xstage_a_dpb"),
    ("xstage_a_dn", "xstage_a_dnb"),
    ("xstage_a_cg", "xstage_b_cg"),
    ("xstage_a_cd", "xstage_b_cd"),
]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_caps(path):
    totals = defaultdict(float)
    floating = set()
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            if words[0].upper().startswith("C") and len(words) >= 4:
                value = farads(words[3])
                for net in words[1:3]:
                    totals[net] += value
            elif words[0].startswith("Rfloat"):
                floating.add(words[1])
    return totals, floating


def main():
    parser = argparse.ArgumentParser(
        description="Sum the extracted capacitance on each net of drico_core and compare matched nets.")
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/drico_core.spice")
    args = parser.parse_args()

    totals, floating = net_caps(args.netlist)
    print(f"{'net':<14} {'fF':>8}   {'net':<14} {'fF':>8}   {'difference fF':>13}")
    for left, right in PAIRS:
        a = totals[left] * 1e15
        b = totals[right] * 1e15
        print(f"{left:<14} {a:8.2f}   {right:<14} {b:8.2f}   {a - b:13.2f}")
    print(f"all wiring: {sum(totals.values()) / 2 * 1e15:.1f} fF")
    for net in sorted(floating):
        print(f"floating {net}: {totals[net] * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
