# dilnac review table

One line for each serious finding of the plan's design review (DR1–DR9): the
test or run that covers it, and its result, or the stage that will. Figures
name the run that made them: "signoff run" is `signoff run
signoff/dilnac.toml` (its table spec/values.csv, logs under
build/signoff/dilnac/), "ad-hoc core deck" is a design-time deck kept in the
notes. Cases of the second review (issue 4) are in doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
| DR1 positive feedback sign | `ac` prints zin_dm_ohm and zin_cm_ohm at 100 MHz; own check `make check-zin` (tests/check_zin.py: dm 50 ± 5 Ω, cm 25–40 Ω at tt); `[[fault]] m3_uncrossed` plants M3's drains on their own inputs | tt (signoff run): zin_dm_ohm 48.4, zin_cm_ohm 36.4, check passes; with the fault planted zin_dm_ohm 31.3 and the check fails. zin_cm is above the 30 Ω of 1/(gm1(1+N_PF)) because the port includes the choke and M1's r_o term (doc/notes/m1-output-resistance.md) |
| DR2 mirror noise | `noise` prints each device group's band-averaged share of F−1 (nfc_*) at every corner | the undegenerated mirror with gm2 = 9.2 mS gave a mirror share of 1.15 at 454 MHz, against 1.44·γ·gm2·Rs = 0.66γ: γ ≈ 1.7 (ad-hoc core deck, doc/notes/mirror-noise.md). Fixed by source degeneration of every mirror unit; tt (signoff run): mirror M2+R2+M3+R3+M4+R4 ≈ 0.55 of F−1 = 1.04, nf_avg 3.10 dB. The formula does not hold for a degenerated mirror and is not compared any more; ss_hot shares are printed by the same bench |
| DR3 M5's Miller capacitance | `ac` prints g5_divider_min (48–860 MHz) and pin_cap_860_pf; C_N swept in the ad-hoc core deck | signoff run: divider ≥ 0.91 at every corner (0.94 tt); pin capacitance 2.1–2.5 pF, above the 2 pF budget (S11 still ≤ −10.3 dB at every corner, on the schematic). S11 on the extracted core waits for the drawn core (stage 2) |
| DR4 dead or half-started circuit | every bench includes benches/opcheck.inc and prints no figure when benches/opcheck.toml or the log check fails (tests/test_opcheck.py); `startup` compares its final state with an operating point and also runs a 1 ms ramp; the opcheck holds the start-up device below 100 nA at every corner; `[[fault]] start_up_removed` | signoff run: every bench at every corner passed its operating-point check; start-up device 3.7 nA at ff_hot; settle_us 2.7 at tt. With the start-up device disabled the settle row fails (17.2 µs tt, never at ss_cold): doc/notes/bias-dead-state.md |
| DR5 model without the input node | the model (stage 3) | not built; pending (dilnac:spec:model_iip3, iip2) |
| DR6 resistor mismatch and CM conversion | R_L drawn 10 µm wide; `iip2` at five corners × 40 draws (stage 2/3) | not built; pending (dilnac:spec:iip2) |
| DR7 mismatch per block | the mismatch benches on the full `lna` netlist (stage 2/3) | not built; pending |
| DR8 numerical floor of two-tone benches | `twotone`: gear, reltol 1e-5, tmax 10 ps, 400 ns window (two periods of the 5 MHz spacing) after 200 ns, three powers, slope outside 3 ± 0.3 fails the run (rfmeas.twotone.SlopeError); tests/test_twotone_linear.py: a linear RC network through the same code | floor −110.8 dBc IM3, −149.6 dBc IM2 (test, gear at 10 ps); signoff run: IM3 slopes 3.18–3.30 at the five corners, IIP3 +1.4 dBm at tt; at F = 200 MHz (tt) the slope is 3.31 and the bench prints no IIP3 (doc/notes/im3-slope.md, pending). The IM2 slope check (2 ± 0.2) exists in rfmeas.twotone.two_tone_iip2 for the iip2 benches, not built yet |
| DR9 gain steps starve the CS pair | N_G mirror, M5 and M6 built as three slices a half now; the gain-step test waits for the gain-step mode | later mode; pending |

Lesser points: M3 has a PMOS cascode (gate on vss) so that channel-length
modulation does not move N_PF; the vbcg replica copies M1's Vds (bias block,
doc/notes/bias-vds-tracking.md).
