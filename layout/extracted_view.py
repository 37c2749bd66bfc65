"""The project's extracted view of a drawn cell, from signoff's extraction (signoff extract):

1. each npn13G2 gets back the schematic's selft=0 (self-heating off; docs/failures.md, item 5c):
   signoff writes an extracted npn13G2 with nx alone, so the kit's default self-heating returns
   and the power-up stops at -40 C (docs/failures.md, item 33);
2. MOS fingers in parallel (the same four nets, model, w, l and pre_layout) become one device of
   ng fingers with their drain and source areas and perimeters summed, as LVS merges them and as
   the schematic draws a unit group (w=N*1u ng=N); a finger drawn with drain and source swapped
   joins its group with its areas swapped too. Resistors, capacitors and every net stay as
   extracted, so the wiring capacitance is all kept;
3. given the cell's schematic netlist, each merged MOS device that matches exactly one schematic
   device (model, gate, bulk, the drain and source pair, l, total w and fingers, nets compared
   without case) takes that device's instance name and its drain-source orientation, so a bench
   that probes a device (the OTA deck's fold currents) reads the same device, with the same sign,
   in either view.

    python3 layout/extracted_view.py IN.spice OUT.spice SCHEMATIC.spice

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


def schematic_devices(text):
    """The schematic's MOS devices: {(model, g, b, {d, s}, l, w, ng): [(name, d, s)]}, nets and
    models in lower case, w in metres."""
    devs = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][:1].upper() == "X" and words[5].lower() in MOS:
            d, g, s, b = (w.lower() for w in words[1:5])
            p = dict(w.split("=", 1) for w in words[6:])
            if p.get("m", "1") != "1":
                raise SystemExit(f"a schematic MOS with m in {line!r}")
            key = (words[5].lower(), g, b, frozenset((d, s)), value(p["l"]), round(value(p["w"]) * 1e9),
                   int(p.get("ng", "1")))
            devs.setdefault(key, []).append((words[0], d, s))
    return devs


def view(text, schematic=None):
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
    named = 0
    if schematic is not None:
        sch = schematic_devices(schematic)
        for key in order:
            grp = groups[key]
            ds, g, b, model, l, _, _ = key
            match = sch.get((model, g.lower(), b.lower(), frozenset(n.lower() for n in ds), value(l),
                             round(grp["w"] * 1e9), grp["n"]), [])
            if len(match) != 1:
                continue
            name, d_sch, _ = match[0]
            if grp["d"].lower() != d_sch:               # take the schematic's orientation
                grp["d"], grp["s"] = grp["s"], grp["d"]
                grp["ad"], grp["as"], grp["pd"], grp["ps"] = grp["as"], grp["ad"], grp["ps"], grp["pd"]
            grp["name"] = name
            named += 1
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
    names = [groups[k]["name"].lower() for k in order]
    if len(set(names)) != len(names):
        raise SystemExit("two devices of the view share a name")
    return "\n".join(lines) + "\n", n_npn, len(order), sum(g["n"] for g in groups.values()), n_dummy, named


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as f:
        extracted = f.read()
    with open(sys.argv[3]) as f:
        schematic = f.read()
    text, n_npn, n_groups, n_fingers, n_dummy, named = view(extracted, schematic)
    with open(sys.argv[2], "w") as f:
        f.write(text)
    print(f"{sys.argv[2]}: selft=0 on {n_npn} npn13G2, {n_dummy} shorted dummy npn13G2 left out; "
          f"{n_fingers} MOS fingers as {n_groups} devices, {named} of them named as in the schematic")
