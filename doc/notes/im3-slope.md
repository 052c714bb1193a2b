# IM3 slope near the edge of 3 +- 0.3

Runs: `signoff run signoff/dilnac.toml` (twotone, F = 450 MHz, five corners)
and `make twotone F=200e6` (tt), both 2026-12-23.

Seen: at 450 MHz the fitted IM3 slopes over -35, -30 and -25 dBm a tone are
3.18 to 3.30 (ff_cold lower sideband 3.295), inside the 3 +- 0.3 that the
bench demands but with as little as 0.005 to spare. At 200 MHz (tt) the lower
sideband grows 3.31 dB/dB and the bench refuses to print an IIP3, as it must.

Cause: IM3 steeper than 3 dB/dB means fifth-order products adding to a small
third-order one at -25 dBm. M5 sets IIP3 and is biased near the gate voltage
where its g3 is small (IIP3 +1.4 dBm at tt at 450 MHz), so the next order
shows within the bench's power range.

Fix: not made in this first cut. Open on signoff/pending (twotone_slope):
either bias M5 a little away from its g3 null, trading some IIP3 (the limit
is -10 dBm, the worst corner reads -2.7 dBm), or reduce M5's fifth-order term;
to be decided with the corners and mismatch of stage 2.
