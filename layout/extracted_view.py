"""The project's extracted view of a drawn cell, from signoff's extraction (signoff extract):

1. each npn13G2 gets back the schematic's selft=0 (self-heating off; docs/failures.md, item 5c):
   signoff writes an extracted npn13G2 with nx alone, so the kit's default self-heating returns
   and the power-up stops at -40 C (docs/failures.md, item 33);
2. MOS fingers in parallel (the same four nets, model, w, l and pre_layout) become one device of
   ng fingers with their drain and source areas and perimeters summed, as LVS merges them and as
   the schematic draws a unit group (w=N*1u ng=N); a finger drawn with drain and source swapped
   joins its group with its areas swapped too. Resistors, capacitors and every net stay as
   extracted, so the wiring capacitance is all kept.

    python3 layout/extracted_view.py IN.spice OUT.spice

Refuses a line it cannot read and a netlist with no .subckt.
"""
import re
import sys

MOS = ("sg13_hv_pmos", "sg13_hv_nmos")


def value(text):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not m:
        raise SystemExit(f"not a number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if m.group(2) not in scale:
        raise SystemExit(f"unknown scale in {text!r}")
    return float(m.group(1)) * scale[m.group(2)]


def view(text):
    out, groups, order, n_npn, n_dummy = [], {}, [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][:1].upper() == "X" and words[5].lower() in MOS:
            d, g, s, b = words[1:5]
            p = dict(w.split("=", 1) for w in words[6:])
            if set(p) - {"ad", "as", "pd", "ps", "w", "l", "pre_layout", "ng", "m"}:
                raise SystemExit(f"unexpected MOS parameters in {line!r}")
            if p.get("m", "1") != "1":
                raise SystemExit(f"a MOS with m in {line!r}")
            ad, as_, pd, ps = (value(p.get(k, "0")) for k in ("ad", "as", "pd", "ps"))
            key = (frozenset((d, s)), g, b, words[5].lower(), p["l"], value(p["w"]) / int(p.get("ng", "1")),
                   p.get("pre_layout", ""))
            if key not in groups:                       # the group keeps its first finger's orientation
                groups[key] = {"name": words[0], "d": d, "s": s, "n": 0, "w": 0.0, "ad": 0.0, "as": 0.0,
                               "pd": 0.0, "ps": 0.0}
                order.append(key)
                out.append(key)
            grp = groups[key]
            if d != grp["d"]:
                ad, as_, pd, ps = as_, ad, ps, pd
            grp["n"] += int(p.get("ng", "1"))
            grp["w"] += value(p["w"])
            for k, v in (("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)):
                grp[k] += v
            continue
        if re.search(r"\bnpn13g2\b", line, re.I) and not line.lstrip().startswith("*"):
            if len(words) < 6 or words[5].lower() != "npn13g2" or re.search(r"\bselft\s*=", line, re.I):
                raise SystemExit(f"an npn13G2 line of an unexpected form: {line!r}")
            if len(set(words[1:5])) == 1:
                n_dummy += 1                            # a shorted dummy: every terminal on one net
                continue
            line = line.rstrip() + " selft=0"
            n_npn += 1
        out.append(line)
    if not any(isinstance(x, str) and x.lower().startswith(".subckt") for x in out):
        raise SystemExit("no .subckt in the netlist")
    lines = []
    for x in out:
        if isinstance(x, tuple):
            _, g, b, model, l, _, pre = x
            grp = groups[x]
            d, s = grp["d"], grp["s"]
            extra = f" pre_layout={pre}" if pre else ""
            lines.append(f"{grp['name']} {d} {g} {s} {b} {model} ad={grp['ad']:.6g} pd={grp['pd']:.6g} "
                         f"as={grp['as']:.6g} ps={grp['ps']:.6g} w={grp['w']:.6g} l={l} ng={grp['n']}{extra}")
        else:
            lines.append(x)
    return "\n".join(lines) + "\n", n_npn, len(order), sum(g["n"] for g in groups.values()), n_dummy


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as f:
        text, n_npn, n_groups, n_fingers, n_dummy = view(f.read())
    with open(sys.argv[2], "w") as f:
        f.write(text)
    print(f"{sys.argv[2]}: selft=0 on {n_npn} npn13G2, {n_dummy} shorted dummy npn13G2 left out; "
          f"{n_fingers} MOS fingers as {n_groups} devices")
