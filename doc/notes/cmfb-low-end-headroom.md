# cmfb: OTA ran out of headroom at the low end under mismatch

**Symptom.** With a 16u/4u NMOS mirror, 40 mismatch draws at ss_hot gave
cmo - 0.45 vdd down to -21.6 mV (nominal -5.8 mV).

**Cause.** Mismatch in the core (M4 against M5) moves the M6 current the
loop must supply; at ss_hot some draws need vctl as low as 0.16 V, where the
mirror output device leaves saturation and the OTA's gain (already only
20..35 from cmo) collapses.

**Fix.** Mirror 24u/4u (lower Vdsat): worst draws -15.1 mV (ss_hot) and
+14.3 mV (ff_hot); wider still (32u/4u) moves the loss to ff_hot (+16.2 mV).
