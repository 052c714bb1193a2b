# cmfb: the reference divider loads vcmref

**Symptom.** With the reference level-shifted by the same rppd divider as
cmo, the output common mode sat 22..31 mV below 0.45 vdd at the five
corners (vcmref from a stand-in of the bias block's string).

**Cause.** vcmref comes from a resistor string (20 units of 1u x 9u rppd,
vcmref 9 units up): its source resistance, 11||9 units = 11.9 k, adds to the
reference divider's top leg, so the two divider ratios differ by 5.6 %.

**Fix.** `xrc` (rppd 1u x 45.6u, 11.9 k) in front of the cmo divider, so
both dividers see the same top resistance; the error is then -4.6..+11.4 mV,
the OTA's finite gain. The loaded vcmref node reads 27..34 mV below
0.45 vdd; the loop still regulates to the unloaded 0.45 vdd. If the bias
block's string changes, `xrc` must change with it.

**Second fix, at integration.** The operating-point check holds cmo to the
vcmref pin within 20 mV, and with `xrc` cmo sat 27..43 mV above the loaded
pin at the five corners (the `ac` bench's opcheck refused every corner). A
resistor copying another block's source resistance also breaks as soon as
either block changes. `xrc` was removed, so both dividers are alike and the
loop makes cmo equal the loaded pin; the bias block's string became 21 units
tapped 10 up (0.476 vdd open, 12.6 k), which the 200 k divider loads to
0.448 vdd. `ac` at tt then read cmo - vcmref = +5 mV, and every corner passed
its operating-point check.
