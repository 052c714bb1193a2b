"""Merge the extracted core's fingers back into the schematic's instances (make pex).

signoff extract writes the core flat, a device per finger in Magic's order
(build/extracted/lna_core.spice). The kit draws mismatch once per instance,
in netlist order, so that netlist would draw other mismatch than the
schematic and cost a device per finger in every transient (DR13, DR15).
This writes the same circuit with the schematic's instances, in the
schematic's order and with its names (xcg.xm1p_1, net xcg.s2p_1, exactly
as ngspice names them on the schematic; the top cell's own devices, the
slices' decoders, as xinv2n and xrh4_s2), each instance the sum of the
fingers that Magic found on its nets (w and ng as drawn), and with every
capacitance Magic found between the nets. Dummies (every terminal on one
rail) are dropped, as LVS drops them.

The merged MOS instances carry pre_layout=0, as signoff's own extraction
does: with its default (1) the kit's model adds its estimate of the gate's
fringe and overlap capacitance, which the extracted wiring holds already.
They carry no ad, as, pd, ps: the kit's mismatch
library takes its random draws from another branch of its subcircuit when
as is given, so seed k would draw other mismatch than on the schematic
(DR15). The kit's PCells draw the diffusion that its formula from w, ng,
z1 and z2 assumes; the sums of Magic's per-finger areas were checked
against that formula for each instance (below, within 1 %). A finger
narrower than a contact (xsd, 0.15 um) is drawn wider at its contacts, 0.3
um, twice the formula's area: its 0.1 um2 more, about 0.1 fF, is left out
and such groups are only counted.

    python3 layout/merge.py build/extracted/lna_core.spice build/pex/lna_core.spice
"""
import re
import sys
from collections import defaultdict

CELLS = "cells/"
TOP = "lna_core"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
# a finger narrower than this is drawn 0.3 um wide at its contacts, which the formula does not hold
NARROW = 0.3e-6


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found[1]) * scale.get(found[2] or "", 1)


def kit_area(w, ng, z1=0.34e-6, z2=0.38e-6):
    """ad + as of the kit's MOS subcircuit for w and ng (sg13g2_moslv_mod.lib)."""
    wf = w / ng
    if ng % 2:
        return 2 * wf * (z1 + (ng - 1) / 2 * z2)
    return wf * (2 * z1 + max(0, (ng - 2) / 2) * z2) + wf * z2 / 2 * ng


def element(line):
    """(name, nodes, model, {param: text}) of an X line."""
    words = line.split()
    at = next(i for i, w in enumerate(words) if w.lower() in MODELS or "=" in w)
    model = words[at] if words[at].lower() in MODELS else None
    params = dict(w.split("=", 1) for w in words[at + 1:] if "=" in w)
    return words[0], words[1:at], model, params


def subcircuits(paths):
    found = {}
    for path in paths:
        name = None
        for line in open(path):
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.lower().startswith(".subckt"):
                words = line.split()
                name, found[words[1].lower()] = words[1].lower(), {"ports": words[2:], "lines": []}
            elif line.lower().startswith(".ends"):
                name = None
            elif name:
                found[name]["lines"].append(line)
    return found


def schematic():
    """The core's devices flattened one level, in netlist order: (name, nodes, model, params). The top
    cell's own devices (the decoders) stand as they are, its blocks' devices under their names."""
    parts = subcircuits([CELLS + f for f in ("lna_core.spice", "cg_pair.spice", "ng_mirror.spice", "cs_pair.spice")])
    top = parts[TOP.lower()]
    flat = []
    for line in top["lines"]:
        words = line.split()
        if any(w.lower() in MODELS for w in words):
            flat.append(element(line))
            continue
        inst, nodes, model = words[0], words[1:-1], words[-1]
        child = parts[model.lower()]
        outer = dict(zip(child["ports"], nodes))
        for inner in child["lines"]:
            name, pins, kind, params = element(inner)
            if kind is None:
                raise SystemExit(f"merge: {inner!r} in {model} is no kit device (the core's schematic holds only devices)")
            flat.append((f"{inst}.{name}", [outer.get(p) or f"{inst}.{p}" for p in pins], kind, params))
    return top["ports"], flat


def renamed(net, ports):
    """Magic's names in the schematic's spelling: xcg_s2p_1 -> xcg.s2p_1."""
    if net in ports:
        return net
    return re.sub(r"^(xcg|xng|xcs)_", r"\1.", net)


def main(source, target):
    ports, wanted = schematic()
    drawn, wires, floating = [], [], []
    for line in open(source):
        if line.startswith("X"):
            name, nodes, model, params = element(line)
            drawn.append(([renamed(n, ports) for n in nodes], model, params))
        elif line.startswith("C"):
            words = line.split()
            wires.append((renamed(words[1], ports), renamed(words[2], ports), words[3]))
        elif line.startswith("Rfloat"):
            floating.append(line.split()[1])
        elif line.strip() and not line.startswith(("*", ".subckt", ".ends")):
            raise SystemExit(f"merge: an element it does not know: {line.strip()}")

    # MOS fingers by (model, l, gate, bulk, {drain, source}); dummies dropped
    fingers = defaultdict(list)
    others = defaultdict(list)
    dropped = 0
    for nodes, model, params in drawn:
        if model.startswith("sg13_lv_"):
            d, g, s, b = nodes
            if d == g == s:
                dropped += 1
                continue
            fingers[(model, number(params["l"]), g, b, frozenset((d, s)))].append((nodes, params))
        else:
            others[(model, frozenset(nodes[:2]))].append((nodes, params))

    lines, used, formula = [], defaultdict(int), defaultdict(float)
    for name, nodes, model, params in wanted:
        if model.startswith("sg13_lv_"):
            d, g, s, b = nodes
            key = (model, number(params["l"]), g, b, frozenset((d, s)))
            ng = int(params.get("ng", "1"))
            mine = fingers[key][used[key]:used[key] + ng]
            used[key] += ng
            if len(mine) != ng:
                raise SystemExit(f"merge: {name} wants {ng} fingers on {d} {g} {s}, the layout has {len(mine)} left")
            w = sum(number(fp["w"]) for _, fp in mine)
            if abs(w - number(params["w"])) > 0.01 * number(params["w"]):
                raise SystemExit(f"merge: {name} is {w * 1e6:.3f} um wide as drawn, {params['w']} in the schematic")
            formula[key] += kit_area(w, ng)
            lines.append(f"{name} {d} {g} {s} {b} {model} w={w * 1e6:.4f}u l={params['l']} ng={ng} pre_layout=0")
        else:
            key = (model, frozenset(nodes[:2]))
            if used[key] >= len(others[key]):
                raise SystemExit(f"merge: no drawn {model} on {' '.join(nodes[:2])} left for {name}")
            _, fp = others[key][used[key]]
            used[key] += 1
            sizes = " ".join(f"{k}={fp[k]}" for k in ("w", "l", "b") if k in fp)
            lines.append(f"{name} {' '.join(nodes)} {model} {sizes}")
    ratios, narrow = [], 0
    for key, found in fingers.items():
        if all(number(fp["w"]) < NARROW for _, fp in found):
            narrow += 1
            continue
        drawn_area = sum(number(fp["ad"]) + number(fp["as"]) for _, fp in found)
        ratios.append(drawn_area / formula[key])
        if abs(ratios[-1] - 1) > 0.01:
            raise SystemExit(f"merge: the drawn diffusion of {key[0]} on {key[2]} ({drawn_area * 1e12:.2f} um2) is not "
                             f"the kit's formula's ({formula[key] * 1e12:.2f} um2)")
    print(f"merge: drawn diffusion / the kit's formula, {len(ratios)} groups of fingers: {min(ratios):.4f} to {max(ratios):.4f}"
          f"; {narrow} groups of fingers narrower than a contact not compared")
    left = [k for k, v in list(fingers.items()) + list(others.items()) if used[k] != len(v)]
    if left:
        raise SystemExit(f"merge: drawn devices that no schematic instance took: {left[:3]}")

    out = [f"* {TOP}, extracted by Magic (signoff extract), fingers merged into the schematic's instances",
           f"* by layout/merge.py from {source}: {len(drawn)} drawn devices, {dropped} dummy fingers dropped,",
           f"* {len(wanted)} instances, {len(wires)} wiring capacitances. Generated: do not edit.",
           f".subckt {TOP} {' '.join(ports)}", *lines]
    out += [f"cw{n} {a} {b} {farads}" for n, (a, b, farads) in enumerate(wires)]
    out += [f"rfloat{n} {net} 0 1e15" for n, net in enumerate(floating)]
    out.append(f".ends {TOP}")
    open(target, "w").write("\n".join(out) + "\n")
    total = sum(number(f) for *_, f in wires)
    print(f"merge: {target}: {len(wanted)} instances from {len(drawn)} drawn devices, {total * 1e15:.0f} fF of wiring")


if __name__ == "__main__":
    main(*sys.argv[1:3])
