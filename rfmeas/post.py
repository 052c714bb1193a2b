"""The benches' figures: `python3 -m rfmeas.post BENCH`.

signoff runs this after each run of a deck in benches/, from the project's root,
with SIGNOFF_DIR set to the run's folder, where the deck wrote its raw files and
ngspice's output is run.log. First the operating-point check (benches/opcheck.toml,
DR4): when it fails nothing is printed but the reasons, and the exit code is 1.
Then each figure is printed as `name = value`, in the unit its name ends with.
Definitions: architecture, "Benches and figures".
"""

from __future__ import annotations

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import noise, opcheck, twotone
from .raw import RawFileError, find_plot, read_raw

RULES = Path(__file__).resolve().parent.parent / "benches" / "opcheck.toml"
R_SOURCE = 100.0            # differential source resistance, ohm
R_HALF = 50.0               # one source resistor
CHOKE_L, CHOKE_R = 1e-6, 9.05e3


class BenchError(Exception):
    """The deck ran, but what it wrote does not give the figure."""


def _plot(folder: Path, name: str, prefix: str = ""):
    plots = read_raw(folder / name)
    return find_plot(plots, prefix) if prefix else plots[-1]


def _db(x):
    return 20 * np.log10(np.abs(x))


def _at(freq, values, f0):
    """Value at f0 from a grid that holds f0 (to 1 ppm)."""
    k = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[k] - f0) > 1e-6 * f0:
        raise BenchError(f"no point at {f0:g} Hz in the sweep")
    return values[k]


def _pin_caps_860(p, f, emf) -> list:
    """Each pin's capacitance at 860 MHz: its admittance, less its choke's."""
    w = 2 * np.pi * f
    y_choke = 1 / (1j * w * CHOKE_L) + 1 / CHOKE_R
    caps = []
    for pin, sign in (("v(inp)", 0.5), ("v(inn)", -0.5)):
        v = p.get(pin)
        y = (sign * emf - v) / R_HALF / v - y_choke
        caps.append(_at(f, y.imag / w, 860e6))
    return caps


def ac(folder: Path) -> dict:
    p = _plot(folder, "ac.raw")
    f = p.scale.real
    emf = p.get("v(emfd)")
    vin = p.get("v(inp)") - p.get("v(inn)")
    vout = p.get("v(outp)") - p.get("v(outn)")
    gain = _db(vout / (emf / 2))
    s11 = _db(2 * vin / emf - 1)
    divider = np.minimum(np.abs(p.get("v(xdut.xcore.xcs.g5p_s1)") / p.get("v(inp)")),
                         np.abs(p.get("v(xdut.xcore.xcs.g5n_s1)") / p.get("v(inn)")))
    # pin capacitance at 860 MHz: each pin's admittance, less its choke's
    caps = _pin_caps_860(p, f, emf)
    dm = _plot(folder, "acdm100.raw")
    vd = dm.get("v(inp)") - dm.get("v(inn)")
    z_dm = R_SOURCE * vd / (dm.get("v(emfd)") - vd)      # port, differential
    cm = _plot(folder, "accm100.raw")
    z_cm = [R_HALF * cm.get(pin) / (cm.get("v(emfc)") - cm.get(pin)) for pin in ("v(inp)", "v(inn)")]
    # M6's current, I6 = I5 - I4, of each half and its ratio to I4 (opcheck.inc's
    # values, the same as the operating-point check reads; DR19)
    op = _plot(folder, "op.raw")
    i6 = {h: float(op.get(f"i_m6{h}")[0].real) for h in "pn"}
    i4 = {h: float(op.get(f"i_m4{h}")[0].real) for h in "pn"}
    return {
        "i6_p_ma": i6["p"] * 1e3, "i6_n_ma": i6["n"] * 1e3,
        "i6_i4_p": i6["p"] / i4["p"], "i6_i4_n": i6["n"] / i4["n"],
        "gain_min_db": gain.min(), "gain_max_db": gain.max(),
        "gain_droop_db": gain.max() - gain.min(),
        "gain_860_db": _at(f, gain, 860e6),
        "s11_max_db": s11.max(),
        "zin_dm_ohm": abs(z_dm[0]) / 2,                 # a half, pin to virtual ground
        "zin_cm_ohm": float(np.mean([abs(z[0]) for z in z_cm])),   # a pin, common mode
        "g5_divider_min": divider.min(), "g5_divider_860": _at(f, divider, 860e6),
        "pin_cap_860_pf": max(caps) * 1e12,
    }


MODES = (("high", 3), ("mid", 2), ("low", 1))
F_REF, F_EDGE = 100e6, 860e6


def _cg_cs(p, op) -> tuple:
    """The CG and CS paths' differential RF currents into the outputs (shorted).

    CG: the current into the M4 units' sources, the unit's resistor's
    (v(hN) - v(sN)) / r_unit plus its bypass MIM's -j w c_unit v(sN) (vdd is
    the MIM's RF ground), summed over the twelve units of a half (off units
    carry next to nothing); it differs from the drain current by the units'
    Cgs current into gp, a few per cent at 860 MHz. CS: M5's current at its
    ammeter, out of the output. Both fall as inp rises, so in phase at low
    frequency they add; differential: (p - n) / 2.
    """
    f = p.scale.real
    w = 2 * np.pi * f
    r_unit = float(op.get("r_unit")[0].real)
    c_unit = np.abs(p.get("i(v.xcunit.vc)")) / w
    i_cg = {}
    for h in "pn":
        total = 0
        for s in (1, 2, 3):
            for k in (1, 2, 3, 4):
                vh = p.get(f"v(xdut.xcore.xng.h4{h}_s{s}_{k})")
                vs = p.get(f"v(xdut.xcore.xng.s4{h}_s{s}_{k})")
                total = total + (vh - vs) / r_unit - 1j * w * c_unit * vs
        i_cg[h] = total
    cg = (i_cg["p"] - i_cg["n"]) / 2
    cs = -(p.get("i(v.xdut.vi5p)") - p.get("i(v.xdut.vi5n)")) / 2
    return cg, cs


def modes(folder: Path) -> dict:
    """The modes bench: each mode's gain, S11, pin capacitance, power and CG/CS paths."""
    out, gains = {}, {}
    # the log's lines were judged for the whole run by main(); here each
    # mode's copy of the operating point against the rules
    rules = tomllib.loads(RULES.read_text())
    for name, slices in MODES:
        op = _plot(folder, f"op_{name}.raw")
        failed = opcheck.check_op(op.vectors, rules)
        if name == "high":
            # op.raw, judged by main() before any figure, is this copy
            if failed:
                raise BenchError(f"the operating-point check of mode {name} failed: " + "; ".join(failed))
        else:
            # mid and low: the rules that fail, a figure of their own (rows
            # opcheck_mid, opcheck_low: none may fail, DR9)
            for line in failed:
                print(f"opcheck {name}: FAIL {line}")
            out[f"opcheck_fail_{name}"] = float(len(failed))
        n_on = float(op.get("n_on")[0].real)
        if n_on != slices:
            raise BenchError(f"mode {name}: {n_on:g} slices on at the enables, not {slices}")
        p = _plot(folder, f"modes_{name}.raw")
        f = p.scale.real
        emf = p.get("v(emfd)")
        vin = p.get("v(inp)") - p.get("v(inn)")
        vout = p.get("v(outp)") - p.get("v(outn)")
        gains[name] = _db(vout / (emf / 2))
        paths = _plot(folder, f"paths_{name}.raw")
        fp = paths.scale.real
        cg, cs = _cg_cs(paths, op)
        h_cg = cg / paths.get("v(emfd)")
        h_cs = cs / paths.get("v(emfd)")
        rho = (_at(fp, cg, F_EDGE) / _at(fp, cs, F_EDGE)) / (_at(fp, cg, F_REF) / _at(fp, cs, F_REF))
        vdd = float(op.get("v(vdd)")[0].real)
        out.update({
            f"gain_min_{name}_db": gains[name].min(),
            f"s11_max_{name}_db": _db(2 * vin / emf - 1).max(),
            f"pin_cap_860_{name}_pf": max(_pin_caps_860(p, f, emf)) * 1e12,
            f"power_{name}_mw": vdd * float(op.get("i_vdd")[0].real) * 1e3,
            # DR25: rho, the CG path's current over the CS path's (outputs
            # shorted at RF) at 860 MHz against 100 MHz; M1's noise, which the
            # two paths carry in opposite sign, stays cancelled at 860 MHz by
            # -20 log |1 - rho|. cg_flat is |rho| in dB (the CG path's
            # flatness against the CS path), cg_cs_phase its angle (the two
            # paths' phase difference at 860 MHz)
            f"cg_flat_{name}_db": float(_db(rho)),
            f"cg_cs_phase_{name}_deg": float(np.degrees(np.angle(_at(fp, cg, F_EDGE) / _at(fp, cs, F_EDGE)))),
            f"cancel_860_{name}_db": float(-_db(1 - rho)),
            f"cg_alone_flat_{name}_db": float(_db(_at(fp, h_cg, F_EDGE) / _at(fp, h_cg, F_REF))),
            f"cs_alone_flat_{name}_db": float(_db(_at(fp, h_cs, F_EDGE) / _at(fp, h_cs, F_REF))),
        })
    # gain steps: at the frequency where each strays furthest from its ratio
    for key, a, b, ideal in (("hm", "high", "mid", 20 * np.log10(3 / 2)), ("ml", "mid", "low", 20 * np.log10(2))):
        step = gains[a] - gains[b]
        k = int(np.argmax(np.abs(step - ideal)))
        out[f"gain_step_{key}_db"] = step[k]
    return out


def noise_(folder: Path) -> dict:
    plots = read_raw(folder / "noise.raw")
    p = find_plot(plots, "noise spectral density")
    factor = noise.noise_factor(p.get("inoise_spectrum"), R_SOURCE)
    out = {"nf_avg_db": noise.average_nf_db(factor),
           "nf_min_db": 10 * np.log10(factor.min()), "nf_max_db": 10 * np.log10(factor.max())}
    # each device's band-averaged share of F - 1, halves and units summed by name
    s_out, s_in = p.get("onoise_spectrum") ** 2, p.get("inoise_spectrum") ** 2
    source = 4 * noise.K_BOLTZMANN * noise.T0 * R_SOURCE * s_out / s_in   # source noise at the output
    shares = {}
    for device, density in noise.device_totals(noise.contributions(p)).items():
        group = _group(device)
        shares[group] = shares.get(group, 0) + np.mean(density / source)
    # groups below 1e-4 of F - 1 are summed into nfc_rest, so that the shares add up
    rest = sum(share for share in shares.values() if share < 1e-4)
    for device, share in sorted(shares.items(), key=lambda kv: -kv[1]):
        if share >= 1e-4:
            out[f"nfc_{device}"] = share
    out["nfc_rest"] = rest
    out["nfc_all"] = float(np.mean(factor - 1))
    return out


def _group(device: str) -> str:
    """'n.xdut.xcore.xcg.xm2p_3.nsg13_lv_pmos' -> 'cg_m2', 'n.xdut.xcore.xng.xrlp.nr1'
    -> 'ng_rl', 'n.xdut.xbias.xmn1_1.nsg13_lv_nmos' -> 'bias_mn1',
    'n.xload.xmp.nsg13_lv_nmos' -> 'bench_load': halves and units summed by name.
    The core's blocks go by their own names, without the level xcore that holds
    them (DR14); a device of the core outside its blocks goes to 'core_...'."""
    path = [part for part in device.split(".") if part.startswith("x")]
    if len(path) >= 4 and path[:2] == ["xdut", "xcore"]:
        path = ["xdut"] + path[2:]
    if len(path) >= 3 and path[0] == "xdut":
        base = path[2][1:].split("_")[0]
        if base[-1:] in "pn" and len(base) > 2:
            base = base[:-1]
        return f"{path[1][1:]}_{base}"
    return "bench_" + (path[0][1:] if path else device.split(".")[-1])


# twotone: per-tone available power, dBm (the deck writes tone_m40.raw, ...), low
# enough that the cubic term rules IM3 (fifth order bent it at -25 dBm), high enough
# that IM3 stays well above the integrator's floor (DR8); doc/notes/im3-slope.md
TWOTONE_PINS = (-40.0, -35.0, -30.0)
TWOTONE_DRIFT = 3          # order of the polynomial that takes up the slow settling in the window


def _twotone_plan(folder: Path) -> tuple[float, float, float, float]:
    """The deck's tones and window: f1, f2, and whole periods of every product's
    spacing after its settling."""
    plan = _plot(folder, "tonef.raw")
    f1 = float(plan.get("ftone")[0].real)
    t_start = float(plan.get("tsettle")[0].real)
    return f1, f1 + 5e6, t_start, t_start + float(plan.get("twindow")[0].real)


def _twotone_run(folder: Path, pin: float, t_stop: float):
    p = _plot(folder, f"tone_m{int(-pin)}.raw")
    t = p.scale.real
    if t[-1] < t_stop * (1 - 1e-9):
        raise BenchError(f"tone_m{int(-pin)}.raw ends at {t[-1]:.6g} s, before the window's end {t_stop:.6g} s")
    return t, (p.get("v(outp)") - p.get("v(outn)")).real


def twotone_(folder: Path) -> dict:
    f1, f2, t_start, t_stop = _twotone_plan(folder)
    levels = int(round(float(_plot(folder, "tonef.raw").get("nlevels")[0].real)))
    if levels == 1:
        # the -35 dBm run alone (the gain modes' rows): the intercept only; its
        # slope check is the three-level run's, in high mode
        return {"iip3_dbm": twotone_iip3_dbm(folder)}
    if levels != 3:
        raise BenchError(f"the twotone deck ran {levels} levels; the post reads 3 or 1")
    runs = [_twotone_run(folder, pin, t_stop) for pin in TWOTONE_PINS]
    r = twotone.two_tone_iip3(TWOTONE_PINS, runs, f1, f2, t_start, t_stop, drift=TWOTONE_DRIFT)
    im3 = np.concatenate([r.spur_dbc["2f1-f2"], r.spur_dbc["2f2-f1"]])
    return {"iip3_dbm": r.iip_dbm, "iip3_lower_dbm": r.iips_dbm["2f1-f2"], "iip3_upper_dbm": r.iips_dbm["2f2-f1"],
            "im3_slope_lower": r.slopes["2f1-f2"], "im3_slope_upper": r.slopes["2f2-f1"],
            "im3_dbc": float(max(r.spur_dbc["2f1-f2"][r.mid], r.spur_dbc["2f2-f1"][r.mid])),
            # the IM3 nearest the floor: both sidebands at the lowest power
            "im3_min_dbc": float(im3.min())}


def twotone_iip3_dbm(folder: Path) -> float:
    """The twotone deck run with levels=1 (the -35 dBm run alone): its iip3_dbm,
    the lower of the two sidebands' intercepts at -35 dBm, as twotone_ takes it
    from the same run; the IM3 slope, which needs the three levels, is the
    twotone bench's."""
    f1, f2, t_start, t_stop = _twotone_plan(folder)
    mid = TWOTONE_PINS[(len(TWOTONE_PINS) - 1) // 2]
    run = _twotone_run(folder, mid, t_stop)
    return min(twotone.iip3_one_level(mid, run, f1, f2, t_start, t_stop, drift=TWOTONE_DRIFT).values())


def zin(folder: Path) -> dict:
    dm, cm = _plot(folder, "zindm.raw"), _plot(folder, "zincm.raw")
    f = dm.scale.real
    parts = {"dm_p": dm.get("v(inp)"), "dm_n": -dm.get("v(inn)"), "cm_p": cm.get("v(inp)"), "cm_n": cm.get("v(inn)")}
    worst = min(parts, key=lambda k: parts[k].real.min())
    k = int(np.argmin(parts[worst].real))
    return {"re_min_ohm": float(parts[worst].real[k]), "re_min_freq_hz": float(f[k]),
            "re_min_dm_ohm": float(min(parts["dm_p"].real.min(), parts["dm_n"].real.min())),
            "re_min_cm_ohm": float(min(parts["cm_p"].real.min(), parts["cm_n"].real.min()))}


def cmloop(folder: Path) -> dict:
    pv, pi = _plot(folder, "cmloop_v.raw"), _plot(folder, "cmloop_i.raw")
    f = pv.scale.real
    t_v = -pv.get("vtv_o") / pv.get("vtv_i")
    i_fwd = pi.get("iti_fwd")
    t_i = (1 - i_fwd) / i_fwd
    t = (t_v * t_i - 1) / (t_v + t_i + 2)          # Middlebrook, Tian
    mag, phase = _db(t), np.degrees(np.unwrap(np.angle(t)))
    if mag[0] <= 0:
        raise BenchError(f"loop gain at {f[0]:g} Hz is {mag[0]:.1f} dB: no loop to judge")
    below = np.nonzero(mag < 0)[0]
    if not below.size:
        raise BenchError("the loop gain never falls below 1 in the sweep")
    k = below[0]
    x = mag[k - 1] / (mag[k - 1] - mag[k])          # interpolate in log f
    ugf = 10 ** (np.log10(f[k - 1]) + x * (np.log10(f[k]) - np.log10(f[k - 1])))
    pm = 180 + phase[k - 1] + x * (phase[k] - phase[k - 1])
    out = {"phase_margin_deg": pm, "ugf_hz": ugf, "dc_loop_gain_db": mag[0]}
    cross = np.nonzero(phase[k:] <= -180)[0]
    if cross.size:
        out["gain_margin_db"] = -mag[k + cross[0]]
    else:
        out["gain_margin_floor_db"] = -mag[k:].max()
    return out


def _settled(t, x, final):
    """The last time x lies outside final +- 1 %."""
    outside = np.nonzero(np.abs(x - final) > 0.01 * abs(final))[0]
    if not outside.size:
        return t[0]
    return t[min(outside[-1] + 1, len(t) - 1)]


# The startup bench's settling: the bias reference current, the output CM and
# M5's current of each half, each to +-1 % of its final value; and its final
# state, which must match the operating point within 1 % in each of those and
# in M6's current of each half, I6 = I5 - I4 (DR4, DR17). I6 enters the final
# check only: a 1 % band of a difference of two currents six times larger
# would time M5's own 0.2 % tail.
SETTLING = ("iref", "vcm", "i5p", "i5n")
FINAL = SETTLING + ("i6p", "i6n")


def startup(folder: Path) -> dict:
    """settle_us: the last exit from +-1 % of final of any of SETTLING, from the
    ramp's start; the whole run when a final value of FINAL misses its operating
    point by more than 1 %. final_err_<name>_pct: each final value against the
    operating point."""
    op = _plot(folder, "startop.raw")
    refs = {name: float(op.get(f"op_{name}")[0].real) for name in FINAL}
    out = {}
    for run, key in (("startfast.raw", "settle_us"), ("startslow.raw", "settle_slow_us")):
        p = _plot(folder, run)
        t = p.scale.real
        last = t >= t[-1] - 0.5e-6
        times = []
        for name, reference in refs.items():
            x = p.get(name).real
            final = np.mean(x[last])
            error = abs(final - reference) / abs(reference)
            if key == "settle_us":
                out[f"final_err_{name}_pct"] = 100 * error
            if error > 0.01:
                times.append(t[-1])                  # never reached its operating point
            elif name in SETTLING:
                times.append(_settled(t, x, final))
        out[key] = max(times) * 1e6             # from the ramp's start
        if key == "settle_us":
            p_dd = p.get("pdd").real
            window = t >= t[-1] - 1e-6
            out["power_mw"] = np.trapezoid(p_dd[window], t[window]) / (t[window][-1] - t[window][0]) * 1e3
    return out


# The mode-step benches (modestep: the control block in Icarus through d_cosim;
# ctrlstep: its whole netlist on transistors): the output common mode at each
# slice move the control block makes (DR18). The moves are read from the core's
# enables, each a crossing of vdd/2 by en_s2 or en_s3, and held against the
# moves that the requests ask for: from the reset state (both slices off),
# slice 2 before slice 3 on the way up and after it on the way down. A move
# begins with its slice's chg pulse (the block raises chg_sN a number of
# clocks before it flips en_sN, and drops it some clocks after): its start is
# the last rise of that chg before the enable's crossing, and the enable must
# cross inside the pulse. Each move's span runs from its start to the next
# move's start, or to the run's end. In its span, a
# move's excursion is the largest |vcm - vcm at the move|, its settling the
# time from the move until vcm stays within MODESTEP_BAND of its value at the
# span's end; a move whose vcm still leaves that band in the span's last
# MODESTEP_HOLD of the block's dwell has not settled, and the bench prints no
# figure. So it does when a move is missing, out of order or extra, when a
# request comes before the block has finished the one before (its last move
# and dwell), or when the run ends less than a dwell after the last move.
MODESTEP_BAND = 5e-3        # V
MODESTEP_HOLD = 0.25        # of the block's dwell
# the slices on (en_s2, en_s3) of each mode word: 0 high, 1 mid, 2 low
MODE_SLICES = {0: (1, 1), 1: (1, 0), 2: (0, 0)}
MODE_NAMES = {0: "high", 1: "mid", 2: "low"}
OP_MATCH = 2e-3             # V: the op's output CM against the transient's start


def _modestep_plan(folder: Path, name: str) -> dict:
    """The deck's plan: the clock period, rst_n's release (the request at reset;
    negative when the run starts after it), the later requests' times and every
    request's mode word, the block's dwell and vdd."""
    plan = _plot(folder, name)
    value = {name: float(data[0].real) for name, data in plan.vectors.items()}
    for key in ("period", "release", "mode_req0", "dwell_block", "supply"):
        if key not in value:
            raise BenchError(f"{name} has no {key}")
    requests = [(value["release"], int(value["mode_req0"]))]
    k = 1
    while f"req{k}" in value:
        requests.append((value[f"req{k}"], int(value[f"mode_req{k}"])))
        k += 1
    for time, mode in requests:
        if mode not in MODE_SLICES:
            raise BenchError(f"{name}: mode word {mode} at {time:g} s is not high, mid or low")
    if any(b[0] <= a[0] for a, b in zip(requests, requests[1:])) or not value["dwell_block"] > 0:
        raise BenchError(f"{name}: requests {requests} not in time order, or no dwell")
    return {"requests": requests, "dwell": value["dwell_block"], "vdd": value["supply"],
            "period": value["period"]}


def _crossings(t, x, level) -> list[tuple[float, int]]:
    """Each crossing of level by x: (time, +1 rising or -1 falling), interpolated."""
    above = x > level
    out = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, x0, x1 = t[i], t[i + 1], x[i], x[i + 1]
        out.append((t0 + (level - x0) * (t1 - t0) / (x1 - x0), 1 if above[i + 1] else -1))
    return out


def _moves_for(start: tuple[int, int], end: tuple[int, int]) -> list[tuple[str, int]]:
    """The control block's moves from one pair of slices to another: slice 2 on
    before slice 3, slice 3 off before slice 2."""
    s2, s3 = start
    moves = []
    if end[1] < s3:
        moves.append(("en_s3", -1))
    if end[0] < s2:
        moves.append(("en_s2", -1))
    if end[0] > s2:
        moves.append(("en_s2", 1))
    if end[1] > s3:
        moves.append(("en_s3", 1))
    return moves


def _move_name(move) -> str:
    return f"{move[0]} {'on' if move[1] > 0 else 'off'}"


def modestep(folder: Path, prefix: str = "modestep") -> dict:
    """excursion_step<k>_mv and settle_step<k>_us of every move in order, their
    worst, and request_to_mode_req<k>_us (request k to the end of the block's
    last move for it: the fall of that move's chg), their worst
    request_to_mode_us, and request_to_mode_reset_us (from rst_n's release)
    when the run holds the release."""
    plan = _modestep_plan(folder, f"{prefix}_plan.raw")
    p = _plot(folder, f"{prefix}.raw")
    t, vcm = p.scale.real, p.get("vcm").real
    dwell, level = plan["dwell"], plan["vdd"] / 2

    # the operating point that was checked is the run's start: the reset
    # state, both slices off, and the transient's first point
    op = _plot(folder, "op.raw")
    n_on = float(op.get("n_on")[0].real)
    if n_on != 1:
        raise BenchError(f"the operating point has {n_on:g} slices on, not 1 (both switched slices off)")
    v_cmo = float(op.get("v_cmo")[0].real)
    if abs(v_cmo - vcm[0]) > OP_MATCH:
        raise BenchError(f"the op's output CM {v_cmo:.4f} V is not the transient's start {vcm[0]:.4f} V")

    seen = sorted([(time, "en_s2", d) for time, d in _crossings(t, p.get("en2").real, level)] +
                  [(time, "en_s3", d) for time, d in _crossings(t, p.get("en3").real, level)])
    pulses = {"en_s2": _crossings(t, p.get("chg2").real, level),
              "en_s3": _crossings(t, p.get("chg3").real, level)}

    def pulse_of(when, name):
        """The start (chg's last rise before the enable's crossing) and the end
        (chg's next fall, None when the run ends first) of the pulse of the move
        whose enable crosses at when."""
        rises = [c for c, d in pulses[name] if d > 0 and c < when]
        falls = [c for c, d in pulses[name] if d < 0 and c > when]
        if not rises or any(rises[-1] < c < when for c, d in pulses[name] if d < 0):
            raise BenchError(f"{name} crosses at {when * 1e6:.4f} us outside its chg pulse")
        return rises[-1], (falls[0] if falls else None)
    requests = plan["requests"]
    slices = (0, 0)
    moves, last = [], {}
    for k, (time, mode) in enumerate(requests):
        until = requests[k + 1][0] if k + 1 < len(requests) else np.inf
        want = _moves_for(slices, MODE_SLICES[mode])
        got = [(name, d) for when, name, d in seen if time <= when < until]
        if got != want:
            raise BenchError(f"request {k} ({MODE_NAMES[mode]} at {time * 1e6:.3f} us): the block "
                             f"made [{', '.join(map(_move_name, got))}], the request asks for "
                             f"[{', '.join(map(_move_name, want))}]: a move is missing, extra or out of order")
        spans = [pulse_of(when, name) for when, name, _ in seen if time <= when < until]
        times = [start for start, _ in spans]
        if any(start < time for start in times):
            raise BenchError(f"request {k} at {time * 1e6:.3f} us: a move for it began before it")
        if k and moves and time < moves[-1] + dwell * (1 - 1e-9):
            raise BenchError(f"request {k} at {time * 1e6:.3f} us comes before the block has finished "
                             f"the one before (last move at {moves[-1] * 1e6:.3f} us, dwell {dwell * 1e6:.3f} us)")
        moves += times
        if spans:
            last[k] = spans[-1][1]
        slices = MODE_SLICES[mode]
    early = [when for when, _, _ in seen if when < requests[0][0]]
    if early or not moves:
        raise BenchError(f"moves before the request at reset {early}, or no move at all")
    if t[-1] < moves[-1] + dwell * (1 - 1e-9):
        raise BenchError(f"{prefix}.raw ends at {t[-1] * 1e6:.4f} us, less than the block's dwell "
                         f"{dwell * 1e6:.3f} us after the last move at {moves[-1] * 1e6:.4f} us")

    before = t < moves[0]
    drift = np.abs(vcm[before] - vcm[0]).max() if before.any() else 0.0
    if drift > MODESTEP_BAND:
        raise BenchError(f"vcm moves by {drift * 1e3:.1f} mV before the first move: "
                         "the run did not start from a settled operating point")
    out = {}
    for k, move in enumerate(moves, 1):
        end = moves[k] if k < len(moves) else t[-1]
        inside = (t >= move) & (t <= end)
        tw, xw = t[inside], vcm[inside]
        start, final = np.interp(move, t, vcm), np.interp(end, t, vcm)
        outside = np.nonzero(np.abs(xw - final) > MODESTEP_BAND)[0]
        # settled from the first point after the last one outside the band
        if not outside.size:
            settled = move
        elif outside[-1] + 1 < tw.size:
            settled = tw[outside[-1] + 1]
        else:
            settled = np.inf
        if settled > end - MODESTEP_HOLD * dwell:
            raise BenchError(f"step {k}: vcm still leaves {MODESTEP_BAND * 1e3:g} mV of its final "
                             f"{final:.4f} V at {tw[outside[-1]] - move:.3g} s after the move, "
                             f"in the last {MODESTEP_HOLD:g} of the dwell before the span's end: not settled")
        out[f"excursion_step{k}_mv"] = np.abs(np.append(xw, final) - start).max() * 1e3
        out[f"settle_step{k}_us"] = (settled - move) * 1e6
    out["excursion_max_mv"] = max(out[f"excursion_step{k}_mv"] for k in range(1, len(moves) + 1))
    out["settle_max_us"] = max(out[f"settle_step{k}_us"] for k in range(1, len(moves) + 1))
    after = [k for k in range(1, len(requests))]
    for k in after:
        if k not in last:
            raise BenchError(f"request {k} asks for no move")
        if last[k] is None:
            raise BenchError(f"request {k}: the last move's chg pulse does not end in the run")
        out[f"request_to_mode_req{k}_us"] = (last[k] - requests[k][0]) * 1e6
    if after:
        out["request_to_mode_us"] = max(out[f"request_to_mode_req{k}_us"] for k in after)
    if requests[0][0] >= 0 and last.get(0) is not None:
        out["request_to_mode_reset_us"] = (last[0] - requests[0][0]) * 1e6
    return out


def ctrlstep(folder: Path) -> dict:
    """The ctrlstep bench: modestep's figures on the whole netlist on transistors,
    which must have held its flip-flops' starting state (.ic) until the first
    clock edge and reached the reference's state near the run's end."""
    state = _plot(folder, "ctrlstep_state.raw")
    for name, when in (("ctl_off_start", "before the first clock edge"), ("ctl_off_end", "near the run's end")):
        off = float(state.get(name)[0].real)
        if off != 0:
            raise BenchError(f"{off:g} flip-flops of the netlist on transistors are off the reference's "
                             f"state {when}")
    return modestep(folder, "ctrlstep")


def headroom(folder: Path) -> dict:
    """M1's room on the schematic: the least PSP vsat (Vds - Vdss) over its instances."""
    p = _plot(folder, "headroom.raw")
    value = {name: float(p.get(name)[0].real) for name in ("room", "vds", "vdss", "vov", "gmgds")}
    return {"m1_room_v": value["room"], "m1_vds_v": value["vds"], "m1_vdsat_v": value["vdss"],
            "m1_vov_v": value["vov"], "m1_gm_gds": value["gmgds"]}


BENCHES = {"ac": ac, "modes": modes, "noise": noise_, "twotone": twotone_, "zin": zin, "cmloop": cmloop, "startup": startup,
           "headroom": headroom, "modestep": modestep, "ctrlstep": ctrlstep}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rfmeas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    problems = opcheck.run_checks(folder / "op.raw", folder / "run.log", RULES)
    if problems:
        for line in problems:
            print(f"opcheck: FAIL {line}")
        print("no figure printed: the operating-point check failed")
        return 1
    try:
        figures = BENCHES[argv[0]](folder)
    except (RawFileError, BenchError, KeyError, ValueError) as error:
        print(f"{argv[0]}: no figure: {error}")
        return 1
    return emit(argv[0], figures)


def emit(bench: str, figures: dict) -> int:
    """Print each figure as `name = value`, or none when any is not finite (exit code)."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{bench}: no figure: {name} is {value}")
            return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
