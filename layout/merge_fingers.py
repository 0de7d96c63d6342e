"""Merge the parallel fingers of an extracted netlist into one device each, with m = fingers."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of one MOS instance line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short device line: {line.strip()}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in: {line.strip()}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line.strip()}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(lines):
    """Lines of the merged netlist. Fingers merge when model, gate, bulk, the pair of
    channel nets, W, L and every other non-geometry parameter agree. The junction areas
    and perimeters on each channel net are summed over the fingers and shared equally."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    groups, order, out = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = parse_mos(line)
            count = value(params.get("m", "1"))
            if count != int(count) or count < 1:
                raise NetlistError(f"m is not a whole number in: {line.strip()}")
            ends = tuple(sorted((drain, source)))
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY + ("m",)))
            key = (model, gate, bulk, ends, value(params["w"]), value(params["l"]), rest)
            geometry = {k: value(params[k]) * count if k in params else 0.0 for k in GEOMETRY}
            # Area on each channel net, whichever side of the finger it is
            on_net = {ends[0]: [0.0, 0.0], ends[1]: [0.0, 0.0]}
            on_net[drain][0] += geometry["ad"]
            on_net[drain][1] += geometry["pd"]
            on_net[source][0] += geometry["as"]
            on_net[source][1] += geometry["ps"]
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "params": params,
                               "count": 0, "on_net": {ends[0]: [0.0, 0.0], ends[1]: [0.0, 0.0]}}
                order.append(key)
                out.append(key)
            group = groups[key]
            group["count"] += int(count)
            for net, (area, perimeter) in on_net.items():
                group["on_net"][net][0] += area
                group["on_net"][net][1] += perimeter
        else:
            out.append(line.rstrip("\n"))
    merged = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            n = group["count"]
            drain, source = group["drain"], group["source"]
            if drain == source:
                area = group["on_net"][drain]
                ad = as_ = area[0] / (2 * n)
                pd = ps = area[1] / (2 * n)
            else:
                ad, pd = (x / n for x in group["on_net"][drain])
                as_, ps = (x / n for x in group["on_net"][source])
            model, gate, bulk = item[0], item[1], item[2]
            kept = " ".join(f"{k}={v}" for k, v in group["params"].items() if k not in GEOMETRY + ("m",))
            merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                          f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} {kept} m={n}")
        else:
            merged.append(item)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if not lines:
            raise NetlistError("empty netlist")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    kept = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    with open(args.output, "w") as handle:
        handle.write(f"* Written by layout/merge_fingers.py from {args.netlist}: "
                     f"{devices} MOS fingers as {kept} devices\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {devices} MOS fingers as {kept} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
