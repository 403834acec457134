"""Merge the parallel fingers of a flat extraction into one kit device with m.

Magic extracts every finger of a multi-finger transistor as a device of its own, so the flat
netlist of lemcas_int1 holds about 790 transistors where the schematic holds about 130
instances, and the modulator run spends nearly all its time evaluating the device model.
Fingers in parallel are the same device drawn in pieces: the same model, gate, bulk, length
and width between the same two nets. They become one instance with m equal to their count,
with the mean of their drain and source areas and perimeters, so that m times each value is
the sum the fingers had. A finger drawn with drain and source the other way round joins the
same group with its areas exchanged. Capacitors and every other line pass unchanged.

    python3 lemcas/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import sys

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter and unit, such as 1.52p or 8.38u."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scales[suffix]
    return float(lower)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    words = line.split()
    if len(words) < 6 or words[0][0].lower() != "x" or words[5] not in TRANSISTORS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"a transistor parameter without a value: {line}")
        key, _, text = word.partition("=")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"a transistor without {key}: {line}")
    if "m" in params and value(params["m"]) != 1:
        raise MergeError(f"a transistor that already has m: {line}")
    params.pop("m", None)
    drain, gate, source, bulk = words[1:5]
    geometry = {key: value(params.pop(key)) if key in params else 0.0 for key in GEOMETRY}
    if source < drain:
        drain, source = source, drain
        geometry = {"ad": geometry["as"], "as": geometry["ad"], "pd": geometry["ps"], "ps": geometry["pd"]}
    key = (words[5], drain, gate, source, bulk, tuple(sorted(params.items())))
    return words[0], key, geometry


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, fingers in, devices out)."""
    groups, order, out = {}, [], []
    for line in logical_lines(text):
        parsed = parse_transistor(line)
        if parsed is None:
            out.append(line)
            continue
        name, key, geometry = parsed
        if key not in groups:
            groups[key] = (name, [])
            order.append(key)
            out.append(("device", key))
        groups[key][1].append(geometry)
    if not order:
        raise MergeError("the netlist holds no kit transistor")
    lines, fingers = [], 0
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        key = item[1]
        name, members = groups[key]
        model, drain, gate, source, bulk, params = key
        count = len(members)
        fingers += count
        mean = {k: sum(m[k] for m in members) / count for k in GEOMETRY}
        words = [name, drain, gate, source, bulk, model]
        words += [f"{k}={mean[k]:.6g}" for k in GEOMETRY]
        words += [f"{k}={v}" for k, v in params]
        words.append(f"m={count}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", fingers, len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    with open(argv[1]) as handle:
        text = handle.read()
    merged, fingers, devices = merge(text)
    with open(argv[2], "w") as handle:
        handle.write(f"* merged by lemcas/merge_fingers.py from {argv[1]}: {fingers} fingers in {devices} devices\n")
        handle.write(merged)
    print(f"{argv[2]}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
