#!/usr/bin/env python3
# Parallel reduction of an extracted netlist for the whole-chip benches. Devices of one
# model, size and four nets become one device of m units, and wiring capacitors between
# the same two nets become one. Dummies with every terminal on one net are dropped: they
# carry no current and no charge. Source and drain are exchanged, with their areas and
# perimeters, where that lets two halves of a split device merge (the kit's PSP model is
# symmetric). Usage: reduce.py EXTRACTED.spice REDUCED.spice
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "g": 1e9, "t": 1e12, "meg": 1e6}


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        raise ValueError(f"not a value: {text}")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


def reduce(lines):
    out, devices, caps, order = [], {}, {}, []
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if words and words[0].lower() == ".ends":
            for key in order:
                if key[0] == "C":
                    name, total = caps[key]
                    out.append(f"{name} {key[1]} {key[2]} {total:.6g}")
                else:
                    name, rest, units = devices[key]
                    out.append(" ".join([name, *rest] + ([f"m={units:g}"] if units != 1 else [])))
            order.clear()
            inside = False
        if inside and words and words[0].startswith("+"):
            raise ValueError("continuation lines are not read")
        if not inside or not words or words[0][0] not in "XxCc":
            out.append(line.rstrip("\n"))
            continue

        if words[0][0] in "Cc":
            if len(words) != 4:
                raise ValueError(f"a capacitor line of {len(words)} words: {line.strip()}")
            a, b = sorted(words[1:3])
            if a == b:
                continue
            key = ("C", a, b)
            if key not in caps:
                caps[key] = [words[0], 0.0]
                order.append(key)
            caps[key][1] += value(words[3])
            continue

        params = [w for w in words[1:] if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        named = dict(p.split("=", 1) for p in params)
        units = value(named.pop("m", "1"))
        model = plain[-1]
        nets = plain[:-1]
        if model.startswith("sg13_") and len(nets) == 4:
            drain, gate, source, bulk = nets
            if drain == gate == source == bulk:
                continue
            if source < drain:
                drain, source = source, drain
                for d, s in (("ad", "as"), ("pd", "ps")):
                    if d in named or s in named:
                        named[d], named[s] = named.get(s), named.get(d)
            nets = [drain, gate, source, bulk]
        elif model.startswith("cap_") and len(nets) == 2:
            if nets[0] == nets[1]:
                continue
        else:
            raise ValueError(f"a device that this reduction does not know: {line.strip()}")
        rest = nets + [model] + [f"{k}={v}" for k, v in named.items() if v is not None]
        key = ("X", tuple(rest))
        if key not in devices:
            devices[key] = [words[0], rest, 0.0]
            order.append(key)
        devices[key][2] += units
    if inside:
        raise ValueError("no .ends")
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED.spice REDUCED.spice")
    with open(argv[1]) as source:
        lines = source.readlines()
    reduced = reduce(lines)
    if not any(line.split()[:1] and line.split()[0][0] in "Xx" for line in reduced):
        sys.exit(f"{argv[1]}: no device found")
    with open(argv[2], "w") as target:
        target.write("* written by layout/reduce.py from " + argv[1] + "\n")
        target.write("\n".join(reduced) + "\n")


if __name__ == "__main__":
    main(sys.argv)
