"""The unit rppd fixture (benches/fixtures.spice, runit) against a mirror unit's resistor.

benches/opcheck.inc reads each mirror unit's current as the voltage across its
source resistor over r_unit, taken from the runit fixture (DR14). Here, at the
kit's typical and the locked corners' resistor corners and temperatures, r_unit
as opcheck.inc computes it must be the resistance of one rppd w=2u l=2.2u biased
as in the mirror (top at the supply, 0.12 V across, body at vss).
"""

from pathlib import Path

import pytest

from ngspice_helper import KIT, run_ngspice
from rfmeas.raw import find_plot, read_raw

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def r_unit_line():
    lines = [ln for ln in (BENCHES / "opcheck.inc").read_text().splitlines()
             if ln.replace(" ", "").startswith("letr_unit=")]
    assert len(lines) == 1, lines
    return lines[0]


@pytest.mark.parametrize("lib, temp, vdd", [("res_typ", 27, 1.2), ("res_wcs", 85, 1.08),
                                            ("res_bcs", -20, 1.32)])
def test_runit_is_the_units_rppd(tmp_path, lib, temp, vdd):
    rc, log = run_ngspice(tmp_path, f"""* runit against one mirror unit's rppd
.lib {KIT / 'models' / 'cornerRES.lib'} {lib}
.temp {temp}
.include {BENCHES / 'fixtures.spice'}
vdd vdd 0 {vdd}
vs s 0 {vdd - 0.12}
xu s vdd 0 rppd w=2u l=2.2u
xrunit 0 runit
.control
op
{r_unit_line()}
let r_one = 0.12 / i(vs)
settype notype r_unit r_one
write r.raw r_unit r_one
quit
.endc
.end
""", kit=True)
    assert rc == 0, log
    p = find_plot(read_raw(tmp_path / "r.raw"), "")
    r_unit, r_one = p.get("r_unit")[0].real, p.get("r_one")[0].real
    assert 250 < r_one < 400                    # about 300 ohm, moving with corner and temperature
    assert r_unit == pytest.approx(r_one, rel=1e-4)
