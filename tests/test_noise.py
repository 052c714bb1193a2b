"""Noise factor of resistor networks with textbook answers; per-device noise; rppd noise.

The resistor networks run at T0 = 290 K (`.temp 16.85`), where a passive network's
noise factor is its textbook value; the source resistor is noiseless (noisy=0).
"""

import numpy as np
import pytest

from ngspice_helper import KIT, run_ngspice
from rfmeas.noise import (K_BOLTZMANN, T0, average_nf_db, contributions, device_totals,
                          integrated_contributions, noise_factor)
from rfmeas.raw import find_plot, read_raw

RS = 100.0


def noise_run(tmp_path, body, name, kit=False, temp=".temp 16.85"):
    """v(out) noise against vin: [noise1, noise2, noise1 and noise2 with sqrnoise]."""
    d = tmp_path / name
    d.mkdir()
    deck = f"""* {name}
{temp}
vin in 0 dc 0 ac 1
{body}
.control
set num_threads=1
noise v(out) vin lin 5 10meg 1g 1
write n.raw noise1.all noise2.all
set sqrnoise
noise v(out) vin lin 5 10meg 1g 1
write nsq.raw noise3.all noise4.all
quit
.endc
.end
"""
    rc, log = run_ngspice(d, deck, kit=kit)
    assert rc == 0, log
    return read_raw(d / "n.raw") + read_raw(d / "nsq.raw")


def nf_db(plots):
    f = noise_factor(find_plot(plots[:2], "Noise Spectral").get("inoise_spectrum"), RS)
    return 10 * np.log10(f)


@pytest.mark.parametrize("rp", [100.0, 330.0, 1000.0])
def test_shunt_resistor_nf(tmp_path, rp):
    plots = noise_run(tmp_path, f"rs in out {RS:g} noisy=0\nrp out 0 {rp:g}", f"shunt{rp:g}")
    np.testing.assert_allclose(nf_db(plots), 10 * np.log10(1 + RS / rp), atol=0.05)


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_matched_pad_nf_equals_loss(tmp_path, loss_db):
    k = 10 ** (loss_db / 20)
    r_series, r_shunt = RS * (k - 1) / (k + 1), 2 * RS * k / (k * k - 1)   # T pad, Z0 = RS
    body = (f"rs in a {RS:g} noisy=0\nr1 a mid {r_series:.12g}\nr2 mid 0 {r_shunt:.12g}\n"
            f"r3 mid out {r_series:.12g}\nrl out 0 {RS:g} noisy=0")
    plots = noise_run(tmp_path, body, f"pad{loss_db:g}")
    np.testing.assert_allclose(nf_db(plots), loss_db, atol=0.05)


def test_contributions_sum_to_the_total(tmp_path):
    n1, n2, s1, s2 = noise_run(tmp_path, f"rs in out {RS:g} noisy=0\nrp out 0 330\nrq out 0 1k",
                               "contrib")
    c, csq = contributions(n1), contributions(s1)
    assert set(c) == {"rp", "rp_thermal", "rp_1overf", "rq", "rq_thermal", "rq_1overf"}
    assert set(device_totals(c)) == {"rp", "rq"}
    for k in c:                               # V/sqrt(Hz) squared == sqrnoise's V^2/Hz
        np.testing.assert_allclose(c[k], csq[k], rtol=1e-12)
    total = sum(device_totals(c).values())
    np.testing.assert_allclose(total, n1.get("onoise_spectrum") ** 2, rtol=1e-9)
    # each resistor: 4kT/R into (rs || rp || rq)^2
    rpar = 1 / (1 / RS + 1 / 330 + 1 / 1e3)
    np.testing.assert_allclose(c["rp"], 4 * K_BOLTZMANN * T0 / 330 * rpar ** 2, rtol=1e-6)
    ic, icsq = integrated_contributions(n2), integrated_contributions(s2)
    assert set(device_totals(ic)) == {"rp", "rq"}
    for k in ic:
        assert ic[k] == pytest.approx(icsq[k], rel=1e-9)
    assert ic["rp"] + ic["rq"] == pytest.approx(n2.get("v(onoise_total)")[0] ** 2, rel=1e-9)


def test_no_per_device_vectors_is_an_error(tmp_path):
    d = tmp_path / "nosummary"
    d.mkdir()
    rc, log = run_ngspice(d, """* no pts_per_summary
vin in 0 dc 0 ac 1
rs in out 100
.control
set num_threads=1
noise v(out) vin lin 2 1meg 10meg
write n.raw noise1.all
quit
.endc
.end
""")
    assert rc == 0, log
    with pytest.raises(ValueError, match="pts_per_summary"):
        contributions(read_raw(d / "n.raw")[0])


def test_rppd_makes_thermal_noise(tmp_path):
    """The kit's rppd (OSDI r3_cmc) against 4kTR at 27 C, R from the same deck's gain."""
    body = (f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ\n"
            "rs in out 1k noisy=0\nxr1 out 0 0 rppd w=10u l=20u")
    n1, n2, s1, s2 = noise_run(tmp_path, body, "rppd", kit=True, temp="")
    d = tmp_path / "rppd"
    rc, log = run_ngspice(d, f"""* rppd gain
vin in 0 dc 0 ac 1
{body}
.control
set num_threads=1
ac lin 5 10meg 1g
write ac.raw ac1.all
quit
.endc
.end
""", name="gain", kit=True)
    assert rc == 0, log
    g = np.abs(find_plot(read_raw(d / "ac.raw"), "AC").get("v(out)"))
    r = 1e3 * g / (1 - g)                      # out = R / (1k + R)
    assert np.all((r > 400) & (r < 700))       # 260 ohm/sq x 2 squares plus heads
    expect = 4 * K_BOLTZMANN * 300.15 / r * (g * 1e3) ** 2      # 4kT/R into (1k || R)^2
    np.testing.assert_allclose(s1.get("onoise_spectrum"), expect, rtol=0.05)
    tot = device_totals(contributions(n1))
    assert list(tot) == ["n.xr1.nr1"]
    np.testing.assert_allclose(tot["n.xr1.nr1"], expect, rtol=0.05)


def test_noise_factor_and_average():
    assert noise_factor(0.0, 50.0) == 1.0
    e = np.sqrt(4 * K_BOLTZMANN * T0 * 50.0)    # a second 50 ohm at T0 doubles the noise
    assert noise_factor(e, 50.0) == pytest.approx(2.0)
    assert noise_factor(e ** 2, 50.0, squared=True) == pytest.approx(2.0)
    assert average_nf_db([1.0, 3.0]) == pytest.approx(10 * np.log10(2.0))
    with pytest.raises(ValueError):
        noise_factor([-1e-9], 50.0)
    with pytest.raises(ValueError):
        average_nf_db([])


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xcore.xcg.xm2p_3.nsg13_lv_pmos", "cg_m2"),
    ("n.xdut.xcore.xcg.xr2n_1.nr1", "cg_r2"),
    ("n.xdut.xcore.xcg.xm3cp.nsg13_lv_pmos", "cg_m3c"),
    ("n.xdut.xcore.xng.xrlp.nr1", "ng_rl"),
    ("n.xdut.xcore.xcs.xm5n_s2_7.nsg13_lv_nmos", "cs_m5"),
    ("n.xdut.xcore.xr9.nr1", "core_r9"),
    ("n.xdut.xbias.xmn1_1.nsg13_lv_nmos", "bias_mn1"),
    ("n.xdut.xcmfb.xmtail.nsg13_lv_nmos", "cmfb_mtail"),
    ("n.xload.xmp.nsg13_lv_nmos", "bench_load"),
    ("n.xrunit.xr3.nr1", "bench_runit"),
])
def test_noise_groups_name_the_core_blocks(device, group):
    """The noise bench's groups: the core's blocks (cg, ng, cs) without the level
    xcore that holds them (DR14), the bias and CM blocks by their own names."""
    from rfmeas.post import _group
    assert _group(device) == group
