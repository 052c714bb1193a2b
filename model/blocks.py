"""The model's block simulations: one ngspice run on the full `lna` netlist.

Every parameter of the model comes from here, at the run's corner and seed: the
deck includes $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the
cells, the core extracted where it is drawn) and instantiates `lna` first, the
PGA load next and the unit rppd last, as the transistor benches do, so that the
kit draws the same mismatch here as in them (DR7, DR15). The benches' source
and chokes hold no kit device; here the pins are held at the chokes' DC level
(0 V) by voltage sources instead, which at DC is the same circuit.

The deck instantiates `lna` with its gain-mode controls driven by `modeset` at
the run's mode (`.param mode`, the slices on: 3 high, 2 mid, 1 low; from
$SIGNOFF_MODE through rfmeas.deck.mode), as every bench does.

The model's nodes are twelve nets (DR14): the pins inp/inn, the outputs
outp/outn, the mirror gates gp/gn, where M1's drain current meets the diode
M2 and the gates of M3 and M4, and the CS gates behind C5, three a half: each
slice k of M5 has its own gate g5p_sk/g5n_sk with its own C5 from the pin,
Rb and C_N to the other output (cells/cs_pair.spice). The three gates of a
half are three nodes, not one: their voltages differ by their slices' own
C5, Cgs5 and C_N (the draw's mismatch), and in a lower mode an off slice's
gate sits at 0 V, its M5 off, while its C5 still loads the pin and its C_N
the other output: its node keeps that load in Y and its gate charge in the
charge runs. Every slice is a node in every mode, on or off. One deck, in its
control block:
  1. The operating point with the operating-point check (benches/opcheck.inc,
     DR4): every bench's circuit at DC.
  2. The outputs, the mirror gates and the six CS gates held at their
     operating point through 0.1 mohm, each hold a fixed source in series
     with a swept one at 0 V (the CM loop stays closed); AC at each of the
     twelve nodes in turn: the node admittance matrix Y(f) of lna with its
     PGA load. Then Y at F_Q alone, the CM loop opened at its operating point
     (vctl held), with each node in turn off its operating point: how each
     capacitance moves with each node's voltage (the devices' junction and
     gate charge). These runs take Y from ngspice's S-parameter analysis
     (`sp`), the sweep sources its ports: one operating point for all the
     columns of a port set. ngspice's sp does not return with more than ten
     ports (doc/notes/model-modes.md), so the charge runs are decks of their
     own (blocks_q<c>.sp, holds closed at the operating point from the start,
     the same nodesets), one for each port set of port_sets(): the pins,
     outputs and mirror gates, and each half's CS gates with the nodes they
     see, each deck moving its own nodes alone.
  3. vctl held too (the CM loop opened at its operating point), and DC
     sweeps, each relative to the operating point, of two nodes at a time: for
     each half its pin with its mirror gate (M1 in its Vgs and Vds, the diode
     M2, M3 into the other pin, M4), its mirror gate with its output (M3 and
     M4 in their Vds, the output's own conductance), and each CS gate with
     its output (that slice's M5 in its Vgs and Vds: three sweeps a half);
     and the two outputs together (the dummy loads' switches between them in
     mid and low mode, R_L's common node cmo). No device sees both a pin and
     an output, so the first two give each node's current in pin, mirror gate
     and output; no device sees two CS gates, so the output's current is a
     sum of one function of each gate (with the output) and the rest; the
     devices that see both outputs see neither pin, mirror gate nor CS gate
     nonlinearly (model/halves.py).
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from rfmeas import deck as rfdeck
from rfmeas.post import BenchError
from rfmeas.raw import find_plot, read_raw

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "fixtures.spice"
TOP = ROOT / "cells" / "lna.spice"          # the top level; its leaf cells come in $SIGNOFF_NETLIST
OPCHECK = ROOT / "benches" / "opcheck.inc"
SEEDS = ROOT / "benches" / "nodeset.inc"     # the benches' starting values for the operating point

SLICES = 3              # slices of M5 a half, each with its own gate (cells/cs_pair.spice)
GATES5 = {h: tuple(f"g5{h}_s{k}" for k in range(1, SLICES + 1)) for h in "pn"}
NODES = ("inp", "inn", "outp", "outn", "gp", "gn") + GATES5["p"] + GATES5["n"]
NETS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
        "gp": "xdut.xcore.gp", "gn": "xdut.xcore.gn",
        **{g: f"xdut.xcore.xcs.{g}" for h in "pn" for g in GATES5[h]}}
# the held nodes' sources are named after them (vf<s>, vd<s>, rf<s>), the outputs' as o<half>
_TAG = {n: ("o" + n[-1] if n.startswith("out") else n) for n in NODES[2:]}
# the source that sets each node's deviation, and the one that carries its current
SWEEP = {"inp": "vfp", "inn": "vfn", **{n: f"vd{t}" for n, t in _TAG.items()}}
HOLD = {"inp": "vfp", "inn": "vfn", **{n: f"vf{t}" for n, t in _TAG.items()}}
# the charge: each node's capacitance to every node, at the operating point and
# with the nodes moved off it (offsets()), from sp at F_Q (Im Y / w)
DELTA_Q = 0.02           # V: central differences (IIP3: the second derivative too)
DELTA_Q1 = 0.002         # V: one-sided differences (IIP2: the first derivative alone)
F_Q = 200e6
# the two-node moves for the charge's mixed third order: the nodes of a half
# (a device's terminals lie within one half), but no two CS gates of a half,
# which no device shares: their mixed term is zero
PAIRS = [(a, b) for half in ("p", "n")
         for group in [(f"in{half}", f"out{half}", f"g{half}", g5) for g5 in GATES5[half]]
         for i, a in enumerate(group) for b in group[i + 1:]]
PAIRS = list(dict.fromkeys(PAIRS))
# DC sweep spans, volts either side of the operating point: about 2.5 times the
# largest swing the model evaluates (-30 dBm a tone: about 15 mV at a pin,
# 25 mV at a mirror gate, 60 mV at an output, 15 mV at a CS gate), so a
# polynomial holds over the swing
SPAN_PIN, STEP_PIN = 0.04, 0.01
SPAN_G, STEP_G = 0.06, 0.015
SPAN_OUT, STEP_OUT = 0.12, 0.06
SPAN_G5, STEP_G5 = 0.04, 0.01
R_HOLD = 1e-4            # ohm: a held node's series resistance (0.1 mohm against R_L's 55 ohm)
# ohm: the sp ports' reference impedance, a hold's own 0.1 mohm. A port's z0 is
# in series with it in every analysis, so it must stay as small as a hold: the
# pins' 2 mA of DC move them by 0.2 uV. Y from sp is then the held network's,
# within 2e-6 of the AC runs' and their operating points' own spread
Z_PORT = 1e-4
R_OPEN = 1e12            # ohm: a hold not yet applied


def offsets(pairs: bool, nodes=NODES):
    """The charge runs' operating points: (tag, [(node, offset), ...]), after the
    operating point itself ("0"), with only the nodes in nodes moved. Without
    pairs (IIP2, which needs the first derivative alone): each node DELTA_Q1
    up ("<node>u"). With pairs (IIP3): each node DELTA_Q up ("<node>u") and
    down ("<node>d"), and each two nodes of a half up together
    ("<node>+<node>"), for the charge's third order."""
    out = [("0", [])]
    if not pairs:
        return out + [(node + "u", [(node, DELTA_Q1)]) for node in NODES if node in nodes]
    for node in NODES:
        if node in nodes:
            out += [(node + "u", [(node, DELTA_Q)]), (node + "d", [(node, -DELTA_Q)])]
    for a, b in PAIRS:
        if a in nodes and b in nodes:
            out.append((f"{a}+{b}", [(a, DELTA_Q), (b, DELTA_Q)]))
    return out


def sweep_tags() -> list:
    """The DC sweeps' names: a<half> (pin, mirror gate), c<half> (mirror gate,
    output), b<half>_s<k> (slice k's CS gate, output) and d (the outputs)."""
    return [tag for h in "pn" for tag in
            [f"a{h}", f"c{h}"] + [f"b{h}_s{k}" for k in range(1, SLICES + 1)]] + ["d"]


def port_sets() -> list:
    """The sp port sets of the charge decks. sp's time grows as the factorial
    of its ports (an analysis at F_Q: 0.10 s with six or seven, 0.24 s with
    eight, 1.3 s with nine; no return with eleven, doc/notes/bench-cpu.md),
    so the sets are small: first the pins, outputs and mirror gates (M1 and
    the diodes, M3 into the other pin, M4, the dummy loads and R_L between
    the outputs, and M1's common gate vbcg, free in sp, which ties the pins
    and mirror gates of both halves); then for each half its three CS gates
    with the nodes they see: the pin (C5), the output (M5), the other output
    (C_N) and the mirror gate (through Rb and the bias block, which sets
    M1's gate too). Each deck moves its own nodes alone (offsets()). Left
    out: Y between two CS gates, or a CS gate and the other half's pin or
    mirror gate, and the moves of the CS gates' entries with those nodes,
    which share no device (read() sets them to zero)."""
    common = ("inp", "inn", "outp", "outn", "gp", "gn")
    return [common] + [(f"in{h}", f"out{h}", "outn" if h == "p" else "outp", f"g{h}") + GATES5[h]
                       for h in "pn"]


def _head(header: Path, netlist: Path, mode: int, levels: dict | None = None, ports=()) -> str:
    """The block decks' circuit: lna with its mode controls, the PGA load, the
    pins' sources and the holds; open (the main deck, which closes them at
    its own operating point) or, with levels {net: volts, 'xdut.vctl': ...},
    closed at them from the start (the charge decks), the nodes in ports
    the sp ports in that order."""
    if mode not in rfdeck.MODES:
        raise ValueError(f"mode {mode!r}: one of {rfdeck.MODES}")
    port = {n: f" portnum {k} z0={Z_PORT:g}" for k, n in enumerate(ports, 1)}
    level = (lambda n: 0.0) if levels is None else (lambda n: levels[NETS[n]])
    r = R_OPEN if levels is None else R_HOLD
    holds = "\n".join(f"vf{s} hf{s} 0 dc {level(node):.9g} ac 0\n"
                       f"vd{s} hd{s} hf{s} dc 0 ac 0{port.get(node, '')}\n"
                       f"rf{s} hd{s} {NETS[node]} {r:g}" for node, s in _TAG.items())
    ctl = 0.0 if levels is None else levels["xdut.vctl"]
    state = ("open for the operating point" if levels is None else
             "closed at the operating point, the CM loop opened")
    return f"""* dilnac model: block simulations on the full lna netlist (model/blocks.py)
.include {header}
.include {netlist}
.include {TOP}
.include {FIXTURES}
* gain mode: the number of slices on, 3 high, 2 mid, 1 low
.param mode={mode}
vdd vdd 0 {{vdd}}
vpga vpga 0 {{vdd}}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
xmode vdd en_s2 en_s3 chg_s2 chg_s3 0 modeset mode={{mode}}
.include {SEEDS}
xload outp outn vpga 0 pgaload
* the pins at the chokes' DC level
vfp inp 0 dc 0 ac 0{port.get('inp', '')}
vfn inn 0 dc 0 ac 0{port.get('inn', '')}
* holds for the outputs, the mirror gates and the CS gates (a fixed source set
* to the operating point, a swept one at 0 V) and the CM loop's control vctl:
* {state}
{holds}
vfct fct 0 dc {ctl:.9g}
rfct fct xdut.vctl {r:g}
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
* tolerances for the sweeps' fits (their third- to fifth-order terms)
* (no gmin stepping: at ss_cold a fresh operating point, which each analysis
* starts from, failed Newton and gmin stepping and took source stepping, and
* gmin stepping's failing passes cost 60 % of the run); itl2=2000: at ss_cold
* draw 4 a CS-gate sweep's first point took 500 iterations and more, and fell
* back to the transient operating point (doc/notes/op-convergence.md);
* abstol 1e-11: at ff_hot draw 28 one point of a CS-gate sweep (the gate
* -30 mV, the output -120 mV) met no current tolerance of 1e-12 A, neither by
* Newton nor by gmin or source stepping, and met 1e-11 A at once; IIP2 moved
* by 0.003 dB at most on nine other runs (reltol's 1e-6 of the mA branches
* is above either)
.option method=gear reltol=1e-6 abstol=1e-11 vntol=1e-6 itl1=100 itl2=2000 gminsteps=0
"""


def _y_name(i: int, j: int) -> str:
    """sp's vector of Y[i, j] (ports numbered from 1)."""
    return f"y_{i + 1}_{j + 1}"


def charge_deck(header: Path, netlist: Path, levels: dict, c: int, pairs: bool = False,
                mode: int = rfdeck.DEFAULT_MODE) -> str:
    """The charge deck of port set c (port_sets()): at each operating point of
    offsets() that moves its own nodes alone, Y of its ports at F_Q from one
    sp analysis (q<c>_<tag>.raw).
    levels: the operating point's node voltages (operating_point())."""
    ports = port_sets()[c]
    saved_y = " ".join(_y_name(i, j) for i in range(len(ports)) for j in range(len(ports)))
    runs = []
    for tag, moves in offsets(pairs, ports):
        runs.append(f"""
* charge: {', '.join(f'{n} {d:+.3f} V' for n, d in moves)} from the operating point""")
        runs += [f"\nalter @{SWEEP[n]}[dc] = {d:.6g}" for n, d in moves]
        runs.append(f"""
sp lin 1 {F_Q:.12g} {F_Q:.12g}
write q{c}_{tag}.raw {saved_y}
destroy all""")
        runs += [f"\nalter @{SWEEP[n]}[dc] = 0" for n, d in moves]
    return (_head(header, netlist, mode, levels, ports)
            + f"* sp ports: {' '.join(ports)}\n.control\n{''.join(runs)}\n.endc\n.end\n")


def deck(header: Path, netlist: Path, freqs_hz: np.ndarray, pairs: bool = False,
         mode: int = rfdeck.DEFAULT_MODE) -> str:
    """The main block-simulation deck (the charge runs are charge_deck's).
    freqs_hz: a uniform grid k*df, k = 1..K (the model's harmonic grid); AC
    runs on it with its DC point, k = 0, in one analysis (ngspice's lin sweep
    takes 0 Hz: the small-signal solution at DC), so one operating point
    serves each node's whole column. mode: the gain mode, the slices on
    (rfmeas.deck.mode)."""
    df = float(freqs_hz[0])
    k = len(freqs_hz)
    if not np.allclose(freqs_hz, df * np.arange(1, k + 1), rtol=1e-9):
        raise ValueError("the AC grid must be k * df, k = 1..K")
    saved_v = " ".join(f"v({NETS[n]})" for n in NODES)
    saved_i = " ".join(f"i({HOLD[n]})" for n in NODES)
    ac_runs = []
    for node in NODES:
        ac_runs.append(f"""
* {node} driven, the other nodes held at AC ground
alter @{SWEEP[node]}[acmag] = 1
ac lin {k + 1} 0 {df * k:.12g}
write ac_{node}.raw {saved_v} {saved_i}
destroy all
alter @{SWEEP[node]}[acmag] = 0""")
    sweeps = []
    for half in ("p", "n"):
        pin, out, gate = f"in{half}", f"out{half}", f"g{half}"
        sweeps.append(f"""
* sweep A{half}: pin {pin} and mirror gate {gate} (M1 in Vgs and Vds, the diode, M3, M4)
dc {SWEEP[pin]} {-SPAN_PIN:.6g} {SPAN_PIN + STEP_PIN / 10:.6g} {STEP_PIN:.6g} {SWEEP[gate]} {-SPAN_G:.6g} {SPAN_G + STEP_G / 10:.6g} {STEP_G:.6g}
write dca{half}.raw {saved_v} {saved_i}
destroy all
* sweep C{half}: mirror gate {gate} and output {out} (M3, M4 in Vds, the output's conductance)
dc {SWEEP[gate]} {-SPAN_G:.6g} {SPAN_G + STEP_G / 10:.6g} {STEP_G:.6g} {SWEEP[out]} {-SPAN_OUT:.6g} {SPAN_OUT + STEP_OUT / 10:.6g} {STEP_OUT:.6g}
write dcc{half}.raw {saved_v} {saved_i}
destroy all""")
        for k, g5 in enumerate(GATES5[half], 1):
            sweeps.append(f"""
* sweep B{half}_s{k}: CS gate {g5} and output {out} (slice {k} of M5 in Vgs and Vds)
dc {SWEEP[g5]} {-SPAN_G5:.6g} {SPAN_G5 + STEP_G5 / 10:.6g} {STEP_G5:.6g} {SWEEP[out]} {-SPAN_OUT:.6g} {SPAN_OUT + STEP_OUT / 10:.6g} {STEP_OUT:.6g}
write dcb{half}_s{k}.raw {saved_v} {saved_i}
destroy all""")
    sweeps.append(f"""
* sweep D: the outputs outp and outn (the devices between them)
dc {SWEEP['outp']} {-SPAN_OUT:.6g} {SPAN_OUT + STEP_OUT / 10:.6g} {STEP_OUT:.6g} {SWEEP['outn']} {-SPAN_OUT:.6g} {SPAN_OUT + STEP_OUT / 10:.6g} {STEP_OUT:.6g}
write dcd.raw {saved_v} {saved_i}
destroy all""")
    levels = "\n".join(f"let v_{node} = v({NETS[node]})" for node in _TAG)
    sets = "\n".join(f"alter @vf{s}[dc] = v_{node}" for node, s in _TAG.items())
    held = " ".join(f"v_{node}" for node in _TAG)
    hold_on = "\n".join(f"alter @rf{s}[resistance] = {R_HOLD:g}" for s in _TAG.values())
    return _head(header, netlist, mode) + f""".control
.include {OPCHECK}
{levels}
let v_ctl = v(xdut.vctl)
settype notype {held} v_ctl
write opm.raw {held} v_ctl
* the outputs and the gates held at their operating point; the CM loop closed
{sets}
alter @vfct[dc] = v_ctl
{hold_on}
{''.join(ac_runs)}
* the CM loop opened at its operating point, for the sweeps (and the charge
* decks): a node moved at DC must not move vctl, as an RF swing does not
alter @rfct[resistance] = {R_HOLD:g}
{''.join(sweeps)}
.endc
.end
"""


@dataclass
class BlockData:
    """What the block simulations give, as arrays (volts, amperes, hertz).

    op: the operating-point check's values (op.raw) and the held levels (opm.raw).
    freqs: the AC grid, DC first.
    ac_v[j], ac_i[j]: node voltages and currents INTO lna at each node (f, 12)
    with node j driven.
    q_y[tag]: Y (12, 12) at F_Q, currents into lna per volt at each node, at each
    operating point of offsets() (one node moved up, or up and down, or two
    nodes of a half up), from sp (_charge_y); the entries no port set holds
    (two CS gates, or a CS gate and the other half's pin or mirror gate) zero.
    dc: sweep name (sweep_tags) -> dict of vectors: node deviations from the
    operating point (NODES), currents into lna (i_<node>).
    mode: the gain mode the deck ran at.
    """
    op: dict
    freqs: np.ndarray
    ac_v: list
    ac_i: list
    q_y: dict
    dc: dict
    mode: int = rfdeck.DEFAULT_MODE


def _currents_into_lna(plot) -> np.ndarray:
    # a hold's fixed source runs from ground (-) to its + node, towards the
    # node: the current into lna is the negative of its branch current
    return -np.stack([plot.get(f"i({HOLD[n]})") for n in NODES], axis=-1)


def _voltages(plot) -> np.ndarray:
    return np.stack([plot.get(f"v({NETS[n]})") for n in NODES], axis=-1)


def operating_point(folder: Path, head: str) -> tuple[str, dict]:
    """.nodeset lines at the circuit's own operating point, and its node
    voltages {net: volts}. blocks_op.sp itself starts from the benches'
    starting values (benches/nodeset.inc).

    Every analysis of a deck starts from a fresh operating point, and from
    scratch Newton fails on the bias's replica loop and takes source stepping,
    about 0.7 s an analysis over the deck's 30 or more. The operating point
    of the same netlist, found once (blocks_op.sp, op alone), is given to each
    as its starting guess: the same solution within the deck's tolerances
    (the currents through the holds agree to their abstol), a fifth of the
    time, and a tenth of the memory with the plots freed as they are written.
    The charge decks close their holds at its node voltages."""
    (folder / "blocks_op.sp").write_text(head + ".control\nop\nwrite nodes.raw all\n.endc\n.end\n")
    if rfdeck.ngspice(folder, "blocks_op") != 0:
        raise BenchError("model block simulations: the operating point for the nodesets failed "
                         "(blocks_op.log)")
    plot = find_plot(read_raw(folder / "nodes.raw"), "")
    volts = {name[2:-1]: complex(plot.get(name)[0]).real
             for name in plot.names if name.startswith("v(") and "#" not in name}
    levels = [f"v({net})={v:.9g}" for net, v in volts.items()]
    lines = [".nodeset " + " ".join(levels[k:k + 8]) for k in range(0, len(levels), 8)]
    return "\n".join(lines) + "\n", volts


# ngspice's KLU solver for the decks that start from the operating point's
# nodesets (the main deck and the charge decks): 19 % less CPU (tt, two draws
# and the nominal), the model's IIP2 within 0.001 dB. Not for blocks_op.sp,
# which starts from the benches' few starting values: with it, ss_cold draw 21
# found no operating point (the clean-clone CI run of 7a905d3;
# doc/notes/bench-cpu.md)
KLU = ".option klu\n"


def _with_nodesets(text: str, nodesets: str) -> str:
    """The deck with the operating point's nodesets in place of the benches'
    starting values (which seed blocks_op.sp alone), and the KLU solver."""
    seeds = f".include {SEEDS}\n"
    if seeds not in text:
        raise ValueError("the block deck has no line for its nodesets")
    return text.replace(seeds, nodesets + KLU)


def own_operating_point(folder: Path, header: Path, netlist: Path,
                        mode: int = rfdeck.DEFAULT_MODE) -> tuple[str, dict]:
    """operating_point() of the block decks' circuit at this draw and mode, in
    folder: (.nodeset lines, node voltages)."""
    folder.mkdir(parents=True, exist_ok=True)
    return operating_point(folder, _head(header, netlist, mode))


def lna_nodesets(nodesets: str) -> str:
    """The .nodeset lines of the lna netlist's own nets alone (the instances
    xdut, xload, xmode, xrunit and the top-level nets between them), without
    the block decks' holds: for a bench deck of the same draw and mode, whose
    operating point they are (the pins at the chokes' 0 V)."""
    own = ("inp", "inn", "outp", "outn", "vdd", "vpga", "en_s2", "en_s3", "chg_s2", "chg_s3")
    keep = []
    for item in re.findall(r"v\(([^)]+)\)=(\S+)", nodesets):
        net, value = item
        if net.split(".")[0] in ("xdut", "xload", "xmode", "xrunit") or net in own:
            keep.append(f"v({net})={value}")
    if not keep:
        raise ValueError("no nodeset of the lna netlist's nets")
    lines = [".nodeset " + " ".join(keep[k:k + 8]) for k in range(0, len(keep), 8)]
    return "\n".join(lines) + "\n"


def run(folder: Path, header: Path, netlist: Path, freqs_hz, pairs: bool = False,
        mode: int = rfdeck.DEFAULT_MODE, op: tuple[str, dict] | None = None) -> BlockData:
    """Write the decks in folder, run ngspice, check the operating point, read
    it all. op: own_operating_point() of the same folder, netlist and mode
    when it has been found already."""
    folder.mkdir(parents=True, exist_ok=True)
    freqs_hz = np.asarray(freqs_hz, float)
    nodesets, volts = op if op is not None else operating_point(folder, _head(header, netlist, mode))
    problems = rfdeck.run(folder, _with_nodesets(deck(header, netlist, freqs_hz, pairs, mode), nodesets),
                          "blocks")
    if problems:
        raise BenchError("model block simulations: " + "; ".join(problems))
    for c in range(len(port_sets())):
        name = f"blocks_q{c}"
        (folder / f"{name}.sp").write_text(
            _with_nodesets(charge_deck(header, netlist, volts, c, pairs, mode), nodesets))
        if rfdeck.ngspice(folder, name) != 0:
            raise BenchError(f"model block simulations: the charge deck {name}.sp failed ({name}.log)")
    return read(folder, freqs_hz, pairs, mode)


def _charge_y(folder: Path, pairs: bool) -> dict:
    """Y at F_Q at each operating point of offsets() from the charge decks'
    raw files. Each entry at the operating point comes from the first port
    set that holds both its nodes; its moves from the set that holds both
    nodes and most of the moved ones, as that set's change from its own
    operating point (so that the two decks' solutions of the same operating
    point, equal to their tolerances, do not enter a difference). A moved
    node no such set holds shares no device with the entry's nodes and
    moves it by nothing; an entry no set holds is zero, and so are its
    moves."""
    sets = port_sets()
    raws = {(c, tag): read_raw(folder / f"q{c}_{tag}.raw")[-1]
            for c, ports in enumerate(sets) for tag, _ in offsets(pairs, ports)}

    def entry(c: int, tag: str, i: str, j: str) -> complex:
        ports = sets[c]
        return complex(raws[c, tag].get(_y_name(ports.index(i), ports.index(j)))[0])

    n = len(NODES)
    q_y = {tag: np.zeros((n, n), complex) for tag, _ in offsets(pairs)}
    for (i, a), (j, b) in product(enumerate(NODES), repeat=2):
        holding = [c for c, ports in enumerate(sets) if a in ports and b in ports]
        if not holding:
            continue
        base = entry(holding[0], "0", a, b)
        for tag, moves in offsets(pairs):
            c = max(holding, key=lambda c: sum(node in sets[c] for node, _ in moves))
            own = [(node, d) for node, d in moves if node in sets[c]]
            # the set's own run with the moves it holds (the same offsets)
            sub = next(t for t, m in offsets(pairs, sets[c]) if m == own)
            q_y[tag][i, j] = base + entry(c, sub, a, b) - entry(c, "0", a, b)
    return q_y


def read(folder: Path, freqs_hz, pairs: bool = False, mode: int = rfdeck.DEFAULT_MODE) -> BlockData:
    """The raw files of a finished run of the deck."""
    freqs_hz = np.asarray(freqs_hz, float)
    op = {}
    for name in ("op.raw", "opm.raw"):
        p = find_plot(read_raw(folder / name), "")
        op.update({v: complex(p.get(v)[0]).real for v in p.names})
    ac_v, ac_i = [], []
    for node in NODES:
        p = read_raw(folder / f"ac_{node}.raw")[-1]
        if len(p.scale) != len(freqs_hz) + 1 or not np.allclose(p.scale.real[1:], freqs_hz, rtol=1e-9):
            raise BenchError(f"ac_{node}.raw is not the grid with its DC point")
        ac_v.append(_voltages(p))
        ac_i.append(_currents_into_lna(p))
    q_y = _charge_y(folder, pairs)
    level = np.array([0.0, 0.0] + [op[f"v_{n}"] for n in NODES[2:]])
    dc = {}
    for tag in sweep_tags():
        p = read_raw(folder / f"dc{tag}.raw")[-1]
        dv = _voltages(p).real - level
        cur = _currents_into_lna(p).real
        vec = {n: dv[:, j] for j, n in enumerate(NODES)}
        vec.update({f"i_{n}": cur[:, j] for j, n in enumerate(NODES)})
        dc[tag] = vec
    freqs = np.concatenate([[0.0], freqs_hz])
    return BlockData(op, freqs, ac_v, ac_i, q_y, dc, mode)
