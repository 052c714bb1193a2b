"""DR8: a linear network through the two-tone code shows no spurs above -100 dBc.

Two tones, 450 and 455 MHz, 0.1 V peak each, through a two-section RC low-pass;
ngspice transient, gear, reltol 1e-6, abstol 1e-15, vntol 1e-9, step and maximum
step 10 ps; the twotone bench's window, 100..300 ns (one period of the 5 MHz
spacing after 100 ns), and its fit: all mixing products to fifth order and the
drift terms. Floor seen with ngspice-45: IM3 -110.8 / -110.9 dBc, IM2 (f1+f2,
f2-f1) -150.5 / -125.8 dBc (over 20..420 ns without drift terms IM3 read the same,
IM2 -149.6 / -150.3 dBc). The floor is the integrator's: the same deck with
method=trap gives IM3 -134.5 dBc, and gear at a 5 ps step -223 dBc, where ngspice
keeps its steps uniform (at 10 ps they range from 2.2 to 10 ps).
"""

import numpy as np
import pytest

from ngspice_helper import transient
from rfmeas.post import TWOTONE_DRIFT
from rfmeas.twotone import SlopeError, mixing_products, tone_amplitudes, two_tone_iip3

F1, F2 = 450e6, 455e6
T0, T1 = 100e-9, 300e-9


def deck(amp):
    return f"""* two tones through a linear RC network
v1 a 0 sin(0 {amp:g} 450meg)
v2 in a sin(0 {amp:g} 455meg)
rs in mid 50
c1 mid 0 2p
r2 mid out 100
c2 out 0 1p
rl out 0 1k
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
tran 10p 300n 0 10p
write lin.raw v(out)
quit
.endc
.end
"""


def simulate(tmp_path, amp):
    return transient(tmp_path / f"a{amp:g}", deck(amp), "lin.raw", "v(out)")


def test_linear_network_spurs_below_minus_100_dbc(tmp_path):
    t, v = simulate(tmp_path, 0.1)
    freqs = mixing_products(F1, F2, 5)
    a = dict(zip(freqs, np.abs(tone_amplitudes(t, v, freqs, T0, T1, TWOTONE_DRIFT))))
    fund = min(a[F1], a[F2])
    assert fund > 0.05                      # the tones came through
    for name, f in {"2f1-f2": 2 * F1 - F2, "2f2-f1": 2 * F2 - F1,
                    "f1+f2": F1 + F2, "f2-f1": F2 - F1}.items():
        dbc = 20 * np.log10(a[f] / fund)
        assert dbc < -100, f"{name}: {dbc:.1f} dBc"


def test_linear_network_has_no_iip3(tmp_path):
    """The numerical floor grows with the drive about 1 dB/dB (0.78 seen), not 3: refused."""
    pins = [-20.0, -14.0, -8.0]
    runs = [simulate(tmp_path, 0.1 * 10 ** ((p + 14) / 20)) for p in pins]
    with pytest.raises(SlopeError, match="grows"):
        two_tone_iip3(pins, runs, F1, F2, T0, T1, drift=TWOTONE_DRIFT)
