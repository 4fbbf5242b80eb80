"""Parallel-device reduction of an extracted leaf, for the macro's simulations.

    python3 layout/reduce.py build/extracted/CELL.spice build/reduced/CELL.spice

Magic extracts the drawn core finger by finger: the pair alone is 180 devices of 4 um, and
the whole circuit runs 2.4 times slower than on its schematic. This writes the same
netlist with the fingers that share all four nets, the model and the length merged into
one device of ng fingers: w, as, ad, ps and pd add up, as the kit's sg13_lv model takes
them (with as given, nf = ng and the areas are the whole device's). A finger whose drain
and source are the other way round is turned first, with its areas. Every capacitor,
resistor and line that is no MOS device is kept as it is; nothing else changes.
signoff's `extracted` key takes the result, matches it against the schematic and checks
that it keeps Magic's capacitance.
"""
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise SystemExit(f"reduce: cannot read the value {text!r}")
    return float(m[1]) * SCALE[m[2]]


def reduce(lines):
    groups, order, out = {}, [], []
    for line in lines:
        m = MOS.match(line)
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = {k: v for k, v in re.findall(r"(\w+)=(\S+)", rest)}
        if set(p) - {"ad", "as", "pd", "ps", "w", "l", "pre_layout", "ng"}:
            raise SystemExit(f"reduce: {name} has parameters this script does not merge: {rest}")
        ng = int(p.get("ng", 1))
        ad, as_, pd, ps = (number(p[k]) for k in ("ad", "as", "pd", "ps"))
        if d > s:  # one orientation per group; a MOS is symmetric
            d, s, ad, as_, pd, ps = s, d, as_, ad, ps, pd
        key = (model, d, g, s, b, p["l"], p["w"], p.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        grp = groups[key]
        grp["ng"] += ng
        for k, v in (("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)):
            grp[k] += v
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, d, g, s, b, l, w, pre = item
            grp = groups[item]
            wt = number(w) * grp["ng"]
            text.append(f"{grp['name']} {d} {g} {s} {b} {model} ad={grp['ad']:.6g} pd={grp['pd']:.6g} "
                        f"as={grp['as']:.6g} ps={grp['ps']:.6g} w={wt:.6g} l={l} ng={grp['ng']}"
                        + (f" pre_layout={pre}" if pre else ""))
        else:
            text.append(item)
    return text, len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 layout/reduce.py EXTRACTED.spice REDUCED.spice")
    lines = open(argv[1]).read().split("\n")
    before = sum(bool(MOS.match(line)) for line in lines)
    text, after = reduce(lines)
    if before == 0:
        raise SystemExit(f"reduce: {argv[1]} holds no sg13_lv device")
    text.insert(1, f"* reduced by layout/reduce.py from {argv[1]}: {before} MOS devices merged into {after}")
    open(argv[2], "w").write("\n".join(text))
    print(f"reduce: {argv[1]}: {before} MOS devices into {after}")


if __name__ == "__main__":
    main(sys.argv)
