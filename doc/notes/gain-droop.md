# Gain droop across the band: the gp pole

**Symptom.** Cells as committed at 6976dae,
`signoff sim signoff/dilnac.toml ac --corner tt`: gain 17.51 dB at 48 MHz,
14.73 dB at 860 MHz (gain_droop_db 2.78). At ss_cold gain_min_db is 14.00
(droop 2.70), on the architecture's 14 dB margin.

**How it was found.** Throw-away decks with the ac bench's set-up (source,
chokes, PGA load), run through `signoff sim` at tt on copies of the committed
cells: 0 V ammeters on the drains of M1, M3's cascode, M4, M5, M6 and on C_N;
a second run with the outputs shorted differentially (1 F) for each path's
short-circuit current; 1 A injected differentially at gp/gn and at outp/outn
for the node impedances; the wire loads of `cells/lna.spice` scaled by a
parameter; and negative capacitors at one node at a time, which remove that
node's pole and nothing else. Run: `signoff sim CONFIG DECK --corner tt`
(with `--samples 40` for mismatch), CONFIG a throw-away configuration that
includes `signoff/crossings.toml` and names the throw-away deck. Neither
file is kept. All figures below are 48 to 860 MHz at tt unless a corner is
named.

**Where the 2.78 dB goes.** gain = Z_out x (short-circuit current):

| part | 48 -> 860 MHz |
|---|---|
| Z_out, a half 54 ohm, -3 dB at 2.67 GHz | -0.73 dB |
| short-circuit current, all paths | -2.05 dB |
| of which CG path (M4) | -2.22 dB, -52 deg |
| of which CS path (M5) | -1.18 dB, -24 deg |
| pin voltage v_in / (v_src/2), both paths | -0.98 dB |
| C5 divider v_g5/v_in, outputs open: 0.975 -> 0.940 | -0.32 dB |

Beyond the pin, the CS path loses 0.2 dB (outputs shorted). The CG path
loses another 1.2 dB and lags the CS path by 28 deg at 860 MHz, so noise
and distortion cancel less well at the top of the band. The pin loses
because the match drifts: Re(Zin) of a half falls from 47.8 to 32.7 ohm,
and the cross-coupled feedback current from M3 falls from 5.65 mS to
3.42 - j3.25 mS (x v_in). It passes through the gp node, so the gp pole
also weakens the positive feedback and adds about 0.6 pF of apparent pin
capacitance at 860 MHz. The bench's pin_cap_860_pf (2.06 to 2.47 pF over
the locked corners, `signoff run`, as recorded in `signoff/pending`)
includes it.

**Which pole.** Each node's capacitance cancelled on its own (S11 here on a
40-a-decade grid):

| cancelled | gain at 860 MHz | droop | S11 max |
|---|---|---|---|
| nothing | 14.73 dB | 2.78 dB | -10.84 dB |
| gp, gn: -0.9 pF each (Z_gp then flat) | 16.88 dB | 0.63 dB | -17.46 dB |
| outp, outn: -1.2 pF each (Z_out flat) | 15.20 dB | 2.31 dB | -10.93 dB |
| inp, inn: -1.5 pF each | 15.04 dB | 2.47 dB | -17.51 dB |
| all wire-load estimates removed | 15.03 dB | 2.48 dB | |
| gp/gn wire loads only removed | 14.97 dB | 2.54 dB | |

**Cause.** The gp pole sets about 2.1 of the 2.78 dB. The output pole adds
about 0.5 dB, and the wire loads about 0.3 dB, most of it on gp. gp's
resistance is 1/gm2,eff, 181 ohm a half (v_gp/i_d1, with the feedback). Its
capacitance is about 0.9 pF, the value that flattens Z_gp. Z_gp is 3 dB down at
1.06 GHz, against the architecture's >= 3 GHz. The kit model's operating-point
capacitances (tt) split that 0.9 pF as follows:
- the 12 M4 units: 0.48 pF. Gate-drain overlap is 11 fF a unit, times the
  Miller factor 1 + v_out/v_gp, about 2.6.
- M1's drain: 0.30 pF (overlap 204 fF, junction 96 fF, 500 um).
- 4 M2 units and M3: 0.08 pF.
- the wire estimate: 0.07 pF.
The mirror-noise fix (`mirror-noise.md`) caused both halves of the pole. The
400 ohm degeneration lowered gm2,eff, and widening the units from 13 to 28 um
more than doubled the overlap that M4's Miller factor multiplies.

**Fix.** Pole-zero compensation in the mirror: each M3 and M4 unit's
400 ohm source resistor is bypassed by a 0.54 pF MIM (19 um square), a
zero at 1/(2 pi R Cb) near 0.75 GHz with its pole at (1 + gm R) times
that. The copied current then rises where gp falls, and both the zero and
the gp pole move with R (gm2,eff is about 1/R). M2, the diode, keeps its
full degeneration, so the noise that the budget counts at the diode is
unchanged; M3's and M4's own noise is less degenerated near the band's
top. Swept at tt (ac bench on copies of the cells, 10 to 25 um squares):
droop 2.87 -> 2.32 (10 um), 1.44 (15), 0.77 (18), 0.53 (20), 1.32 dB
(25 um, gain peaking at the band's top); S11 best near 18-20 um. M3's
bypass alone gives the S11 (the fed-back current no longer lags), M4's
the gain. Taken: 19 um. Five corners, `signoff sim signoff/dilnac.toml ac
noise zin cmloop startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`,
cells with M1 and M5 split (iip2-mismatch.md) and this fix:

| corner | gain_min dB | droop dB | S11 max dB | NF dB | least Re(Zin) ohm | CM PM deg |
|---|---|---|---|---|---|---|
| tt | 16.91 | 0.64 | -11.11 | 2.95 | 0.79 | 76.3 |
| ss_hot | 17.00 | 0.68 | -10.81 | 3.30 | 0.68 | 77.9 |
| ss_cold | 15.63 | 1.00 | -10.50 | 2.74 | 0.83 | 75.6 |
| ff_cold | 16.52 | 0.76 | -10.71 | 2.66 | 0.91 | 74.7 |
| ff_hot | 18.35 | 0.47 | -11.85 | 3.17 | 0.77 | 76.1 |

NF fell at every corner (tt 3.14 -> 2.95 dB): the CG path no longer lags
the CS path, so M1's noise cancels at the band's top too.

These figures are of the cells at that step. Later the mirror units'
degeneration went to 300 ohm and the bypass to 22 um (0.73 pF), the same
zero (iip2-mismatch.md, attempt 2); the figures of the cells as they are
stand in the README's results, from the signoff run.

**Considered, not taken: narrower mirror units** (figures on the cells of
6976dae, before the fix above).
 Make the mirror units narrower with
shorter degeneration, keeping M1's headroom at least where it is:
- every PMOS mirror unit (M2, M3 in `cg_pair`, M4 in `ng_mirror`) from
  w=28u to w=20u, ng=10, L 0.13u. Their rppd goes from w=2u l=2.9u to w=2u
  l=2.0u, about 410 -> 293 ohm at tt (Vsg 0.64 -> 0.67 V). N_PF and N_G
  stay unit counts.
- the bias replicas of that load (xpu, xpk, xpc, xpd) from w=2.24u to
  w=1.6u, and their rppd from l=19u to l=13.1u: the same 1/50 scaling.

Same decks, sizes in a parameter, gain and S11 on the ac bench's 301 points,
NF band-average .noise at 61 points, headroom M1's Vds - Vdsat. The last
row is the crossing ss_bcs_hot_lv (`doc/crossings.md`), where the benches'
operating-point check refuses (M2 at 2.15 mA); its figures here are
unchecked.

| corner | gain_min dB | droop dB | S11 max dB | NF dB | headroom V |
|---|---|---|---|---|---|
| tt | 14.73 -> 15.51 | 2.78 -> 1.91 | -10.72 -> -11.63 | 3.14 -> 3.30 | 0.256 -> 0.271 |
| ss_hot | 14.75 -> 15.54 | 2.78 -> 1.90 | -10.88 -> -11.85 | 3.52 -> 3.69 | 0.061 -> 0.077 |
| ss_cold | 14.00 -> 14.67 | 2.70 -> 1.92 | -10.19 -> -10.93 | 2.88 -> 3.04 | 0.116 -> 0.124 |
| ff_cold | 14.61 -> 15.37 | 2.73 -> 1.90 | -10.00 -> -10.73 | 2.82 -> 2.98 | 0.450 -> 0.463 |
| ff_hot | 15.63 -> 16.52 | 2.79 -> 1.83 | -11.42 -> -12.56 | 3.42 -> 3.58 | 0.392 -> 0.417 |
| ss, bcs, 85 C, 1.08 V | 13.80 -> 14.40 | 2.40 -> 1.70 | -9.69 -> -10.61 | 3.66 -> 3.86 | 0.004 -> 0.018 |

After the fix, Z_gp is 3 dB down at 1.34 GHz and Z_out at 2.99 GHz. The M4
drains are smaller.

**Costs.**
- Noise: +0.16 to +0.20 dB band average at every corner (worst ss_hot
  3.69 dB, under the 4.0 dB target). It all comes from the lower band, where
  gm2,eff rose. NF at 860 MHz does not change, because the CG path's phase
  improves the cancelling there.
- S11: 0.7 to 1.1 dB better at every corner.
- zin_dm at tt: 48.4 -> 46.6 ohm (row 45-55). Re(Zin) stays positive: its
  least value above 1 GHz moves by -0.06 to -0.07 ohm (2.58-3.41 ohm,
  differential) at tt, ss_hot, ss_cold, ff_cold, ff_hot and ff 1.32 V -20 C wcs.
- IIP2: 40 mismatch draws at tt, op and AC on the same draws for both sizes:
  - N_G ratio half-to-half: rms 0.82 -> 1.03 %, worst 1.88 -> 2.39 %.
  - N_PF ratio: rms 1.62 -> 2.09 %, worst 3.85 -> 4.81 %, over the 4 %
    budget of the gain paths.
  - common-mode-to-differential conversion at 450 MHz: power mean -36.4 ->
    -35.5 dB, worst -29.0 -> -29.5 dB.
  Expect about 1 dB less IIP2; `iip2_tran` has to confirm it.
- Settling: +0.06 us at ss_hot (3.44 -> 3.50 us). Power is unchanged, since
  the bias sets the currents. IIP3 was not run.

**Milder step.** w=22u with l=2.2u: tt droop 2.11 dB, ss_cold gain_min 14.53
dB, NF +0.12 dB, N_PF worst 4.56 %.

**Not taken.**
- Narrower units with the full 2.9u degeneration (w=14u: droop 1.90 dB and NF
  -0.10 dB at tt) leave M1 0.038 V of headroom at ss_cold. That needs the
  architecture's low-voltage mirror first.
- Cross-coupled capacitors gp -> outn and gn -> outp against M4's Miller
  overlap: 0.4 pF each gave a droop of 2.06 dB (+0.72 dB at 860 MHz), but add
  0.4 pF to each output.
- What is left of the droop (1.9 dB) is the gp pole at 1.3 GHz, the output
  pole at 3 GHz and the pins. Keep gp's wire short in the layout: its
  estimate alone costs 0.24 dB.
