# A slow trim of M5's bias: the settle row must time M5 (DR17)

The planted fault `slow_m5_trim` (tests/faults/slow_m5_trim.patch, the
`[[fault]]` of signoff/dilnac.toml) is DR17's failing case: a second path
from the CM loop's output vctl (M6's gate) onto M5's bias. In the bias
block, a copy of M6 (3.6u/0.3u, 1/30 of a half's M6) has its gate on vctl
through 0.4 Mohm (rhigh) and 10 pF to vdd (4 us, a decade below the
Rb (C5 + Cg5) pole of 0.4 us, as DR17 puts such a path); an NMOS mirror
takes its current from the vb5 replica's drain, so each half's M5 carries
six times that current less. The bias reference current does not see it,
and the CM loop holds the output CM while I5 and I6 = I5 - I4 move.

Runs (from the project's root, after `make pex`; the patch leaves the core
alone, so the patched copy needs no build):

    signoff sim signoff/dilnac.toml startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out /tmp/clean
    rsync -a --exclude .git ./ /tmp/patched/ && cd /tmp/patched && patch -p1 < tests/faults/slow_m5_trim.patch
    signoff sim signoff/dilnac.toml startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out /tmp/fault

The old rule (the bias reference current and the output CM alone, each to
+-1 % of its final value, the whole run when its final value misses the
operating point by 1 %), from each run's startfast.raw and startop.raw,
with each signal's own time beside it:

    python3 - /tmp/clean/spec/startup/* /tmp/fault/spec/startup/* <<'EOF'
    import sys
    from pathlib import Path
    from rfmeas.raw import read_raw
    from rfmeas.post import _settled
    for d in map(Path, sys.argv[1:]):
        op, p = read_raw(d / "startop.raw")[-1], read_raw(d / "startfast.raw")[-1]
        t, s = p.scale.real, {}
        for name in ("iref", "vcm", "i5p", "i6p"):
            x, ref = p.get(name).real, op.get(f"op_{name}")[0].real
            final = x[t >= t[-1] - 0.5e-6].mean()
            s[name] = 1e6 * (t[-1] if abs(final - ref) > 0.01 * abs(ref) else _settled(t, x, final))
        print(f"{d.parent.parent.parent.name} {d.name}: old_settle_us = {max(s['iref'], s['vcm']):.3f}, "
              f"i5p {s['i5p']:.2f} us, i6p {s['i6p']:.2f} us, op I6p = {op.get('op_i6p')[0].real * 1e3:.3f} mA")
    EOF

Figures (settle_us and final_err_* from `signoff sim`, the others from the
lines above; us from the ramp's start; the limit is 5 us):

| corner | settle_us clean | old rule clean | settle_us fault | old rule fault | I5p fault, us | final I5 / I6 off, % (fault) | op I6p clean / fault, mA |
|---|---|---|---|---|---|---|---|
| tt | 3.547 | 2.607 | 12.181 | 2.651 | 12.18 | 0.16 / 0.96 | 1.092 / 0.897 |
| ss_hot | 4.260 | 3.180 | 20 | 3.229 | 13.40 | 0.36 / 2.26 | 1.011 / 0.837 |
| ss_cold | 3.342 | 2.642 | 10.722 | 2.672 | 10.72 | 0.04 / 0.25 | 0.927 / 0.768 |
| ff_cold | 2.929 | 2.119 | 9.802 | 2.112 | 9.80 | 0.03 / 0.16 | 1.180 / 0.961 |
| ff_hot | 3.827 | 2.837 | 20 | 2.777 | 12.59 | 0.27 / 1.61 | 1.288 / 1.054 |

- The old rule passes with the fault at every corner (2.1-3.2 us, within
  0.06 us of the clean run): the row DR17 describes.
- settle_us fails at every corner: at tt, ss_cold and ff_cold by I5's own
  settling (9.8-12.2 us); at ss_hot and ff_hot by the final check, I6 still
  2.26 % and 1.61 % off its operating point at the end of the 20 us run.
- The operating-point check passes at every corner (the bench prints no
  figure when it fails): the trim lowers I6 by 17-19 %, inside the
  check's 0.3-2 mA.

Two other sizes were tried first, with the same commands on the patch so
changed; neither is DR17's case:
- MIM to vss, 1.8 Mohm (18 us), a 1/60 copy: the copy starts fully on
  (its gate at 0 V), so M5 starts far from its current and the output CM
  with it; the old rule read 3.065 us at tt but 10.32 us at ff_hot, so the
  old row would have caught it there.
- MIM to vdd, 2 Mohm (20 us), the 1/30 copy: the copy conducts only once its
  gate has fallen by a threshold, about one RC, and I5's final value was
  still 3.40 % off its operating point at tt (final_err_i5p_pct): a trim
  that has barely started by the end of the run rather than one that
  settles slowly.

The unit test tests/test_startup_settle.py holds the rule itself on
hand-written raw files: I5 of one half settling late sets settle_us, an I6
whose final value is 2 % off takes the whole run, and an I6 that moves but
ends at its operating point does not set the time.
