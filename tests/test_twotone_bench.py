"""The twotone bench's own control block and rfmeas.post on a known cubic.

benches/twotone.sp with its amplifier, fixtures and operating-point check replaced
by a memoryless cubic of the differential EMF (no reactance, so no start-up and no
integrator floor): the deck's tone levels, file names, window and settling must give
rfmeas.post the cubic's textbook IIP3, with both window rules of the deck: 200 ns
when F is a multiple of 5 MHz, 1 us otherwise.
"""

from pathlib import Path

import numpy as np
import pytest

from ngspice_helper import run_ngspice
from rfmeas import post
from rfmeas.raw import read_raw

BENCH = Path(__file__).resolve().parents[1] / "benches" / "twotone.sp"
IIP3_DBM = 0.0                          # per-tone available power from 100 ohm
DUT = ("vdd", "vpga", "xdut", "xmode", "xsrc", "xchp", "xchn", "xload", "xrunit")


def cubic_deck(f):
    """The bench with its circuit swapped for out = a1 e + a3 e^3, e the EMF."""
    a1 = 1.0
    a_ip = np.sqrt(8 * 100 * 1e-3 * 10 ** (IIP3_DBM / 10))   # EMF amplitude at the intercept
    a3 = -4 / 3 * a1 / a_ip ** 2
    out = []
    for line in BENCH.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include":
            if "opcheck" in line:
                out.append("op")                 # the block reads ftone from the op plot
            continue
        if word in DUT:
            continue
        if word == ".param" and line.replace(" ", "").startswith(".paramf="):
            line = f".param f={f:g}"
        if word == ".control":
            # the cube as a product: ngspice's x^3 in a B source takes |x|
            out += [f"bout outp 0 v = {a1:g}*v(emfd) + {a3:.9g}*v(emfd)*v(emfd)*v(emfd)", "vout outn 0 0",
                    "rout outp 0 1k"]
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("f, window", [(450e6, 200e-9), (48e6, 1e-6)])
def test_bench_control_block_gives_textbook_iip3(tmp_path, f, window):
    text = cubic_deck(f)
    assert "alterparam pin" in text and "tran 30p $tstop" in text
    rc, log = run_ngspice(tmp_path, text)
    assert rc == 0, log
    plan = read_raw(tmp_path / "tonef.raw")[-1]
    assert plan.get("twindow")[0].real == pytest.approx(window, rel=1e-9)
    fig = post.twotone_(tmp_path)
    assert fig["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)
    for side in ("lower", "upper"):
        assert fig[f"im3_slope_{side}"] == pytest.approx(3, abs=0.02)
    # IM3 at the lowest power, -40 dBm a tone: 2 (Pin - IIP3) dBc
    assert fig["im3_min_dbc"] == pytest.approx(2 * (min(post.TWOTONE_PINS) - IIP3_DBM), abs=0.1)


def test_bench_runs_the_levels_that_post_reads():
    text = BENCH.read_text()
    levels = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("alterparam pin")]
    assert levels == list(post.TWOTONE_PINS)
    for pin in post.TWOTONE_PINS:
        assert f"write tone_m{int(-pin)}.raw v(outp) v(outn)" in text


def test_one_level_gives_the_three_level_intercept(tmp_path):
    """levels=1 (the model bench) runs -35 dBm alone; its intercept is the three-level
    run's iip3_dbm exactly, since both take it from the same -35 dBm run."""
    three, one = tmp_path / "three", tmp_path / "one"
    for folder, levels in ((three, 3), (one, 1)):
        folder.mkdir()
        text = cubic_deck(450e6).replace(".param levels=3", f".param levels={levels}")
        rc, log = run_ngspice(folder, text)
        assert rc == 0, log
    assert sorted(p.name for p in one.glob("tone_m*.raw")) == ["tone_m35.raw"]
    assert post.twotone_iip3_dbm(one) == post.twotone_(three)["iip3_dbm"]
