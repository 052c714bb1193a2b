# cmfb: sense-divider pole ate the CM loop's phase margin

**Symptom.** First cut of `cells/cmfb.spice`: loop phase margin 57 deg at tt
(Tian, loop broken at vctl); with the final pair (80u/1u) it would have been
33..41 deg over the five corners.

**Cause.** The cmo divider (Rc + Ra = 42 k over Rb = 170 k, 34 k seen from
the tap) drives the input pair's gate (0.5 pF): a pole near 9 MHz,
on top of the loop's unity gain (9..16 MHz).

**Fix.** 1 pF MIM across the top leg (cmo to sa), the same on the reference
side for symmetry: the divider is flat, phase margin 72..79 deg.
