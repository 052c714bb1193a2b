dilnac: design review table
===========================

One row for each finding (DR1-DR16) of the plan's design review ("dilnac
plan: design review", all three of its rounds), and one for its lesser
points: the failing case, its severity (serious when the case lets a row pass
or fail wrongly or stops a run; lesser otherwise), the fix or the reason for
none, the test or run that covers it, and its result. Every figure names the
run that made it: "signoff run" is ``signoff run signoff/dilnac.toml`` (its
table under build/signoff/dilnac/spec/); "first-cut signoff run" is the one
made before the wire-load estimates of DR16 went into cells/lna.spice, so its
figures are on the schematic without wire loads; "ad-hoc core deck" is a
design-time deck kept in its note. Design notes are under doc/notes/. A part
not built yet stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 16 6 26 26 26

   * - finding
     - severity
     - fix or reason for none
     - test or run
     - result
   * - DR1: positive feedback wired with the wrong sign (M3's drain on its
       own input)
     - serious
     - M3p to inn, M3n to inp: Zin,dm = 1/(gm1(1-N_PF)) = 50 ohm,
       Zin,cm about 30 ohm
     - ``[[spec]]`` rows zin_dm (ac.zin_dm_ohm, 45-55 ohm) and zin_cm
       (ac.zin_cm_ohm, 25-40 ohm) at tt, 100 MHz; ``[[fault]]`` m3_uncrossed
       (tests/faults/m3_uncrossed.patch) must fail spec:zin_dm
     - signoff run: zin_dm 48.4 ohm, zin_cm 35.5 ohm, both met; with the
       fault planted zin_dm 31.0 ohm, the row fails, fault caught; zin_cm is above 30 ohm
       through the choke and M1's r_o (doc/notes/m1-output-resistance.md)
   * - DR2: mirror noise budgeted three times too low
     - serious
     - gm2 about 9 mS, M6 a PMOS source of I5 - I4, every mirror unit
       source-degenerated (doc/notes/mirror-noise.md)
     - ``noise`` prints each device group's share of F-1 (nfc_*) at every
       corner
     - undegenerated mirror: share 1.15 at 454 MHz, gamma about 1.7
       (ad-hoc core deck). First-cut signoff run, tt: mirror 0.55 of
       F-1 = 1.04, nf_avg 3.10 dB. The 1.44 gamma gm2 Rs formula does not
       hold for a degenerated mirror and is not compared
   * - DR3: M5's Miller capacitance loads C5, gain and S11
     - serious
     - cross-coupled C_N about Cgd5
     - ``ac`` prints g5_divider_min (48-860 MHz) and pin_cap_860_pf; S11
       at ss_hot and ff_cold on the extracted core
     - schematic signoff run: divider 0.93 at tt, 0.888 at ff_cold and 0.895 at
       ss_cold, under the 0.9 budget since M5 was split into 24 instances a
       half (then on signoff/pending); pin capacitance 1.95-2.44 pF, over the 2 pF
       budget (pin_cap_budget); S11 at most -10.57 dB at every corner on the
       schematic, helped by the gp pole's compensation
       (doc/notes/gain-droop.md). Extracted core (clean-clone signoff run):
       divider 0.929 (ss_cold) to 1.002 (ff_hot), 0.922 the worst draw, so
       the 0.9 budget is met; pin capacitance 1.90-2.38 pF, still over at
       four corners; S11 at most -10.60 dB
   * - DR4: a dead or half-started circuit passes the benches
     - serious
     - every bench runs the operating-point check and prints no figure when
       it fails; the start-up device held below 100 nA at every corner
     - benches/opcheck.inc with benches/opcheck.toml (tests/test_opcheck.py);
       ``startup`` compares its final state with an operating point and runs
       a 1 ms ramp; ``[[fault]]`` start_up_removed must fail spec:settle
     - first-cut signoff run: every bench passed its check at every corner;
       start-up device 3.7 nA at ff_hot; settle_us 2.7 at tt; with the
       fault 17.2 us at tt, never settled at ss_cold
       (doc/notes/bias-dead-state.md). Signoff run: the fault fails the
       settle row (20 us at ss_cold, three of five corners outside), caught.
       The check also refuses mismatch draws whose M6 current leaves its
       range (doc/notes/cm-source-range.md)
   * - DR5: a model without the input node reads IIP3 3 dB low
     - serious
     - each half as three polynomials in its pin voltage, solved with Rs and
       the feedback in both modes
     - unit test with a synthetic cubic M1; model against transistor IIP2 on
       the same seeds (stage 3)
     - not built; pending (dilnac:spec:model_iip3, iip2)
   * - DR6: R_L mismatch and CM conversion set IIP2
     - serious
     - R_L 10 um wide, budget 4 %; model carries R_L, r_o and both CM
       impedances
     - ``iip2`` at five corners, 40 draws (with the model); a forced 1 % R_L
       offset moving model and transistor IIP2 alike; on transistors, one
       error forced at a time (doc/notes/iip2-mismatch.md)
     - transistors, nominal tt with R_L p 1 % high: IIP2 +61.1 dBm grounded,
       +64.8 floating: R_L is not what sets IIP2; the kit's per-instance dL
       on M1 and M5 and M1's room at ss_hot are. The model's side: pending
       (DR6, dilnac:spec:iip2)
   * - DR7: mismatch drawn per block is another circuit
     - serious
     - the mismatch benches probe the full ``lna`` netlist at each seed
     - model against transistor IIP2 on the same seeds (stage 3)
     - not built; pending
   * - DR8: two-tone benches may read ngspice's numerical floor
     - serious
     - gear, reltol 1e-5, tmax 10 ps, windows of whole periods of the tone
       spacing, slope checks that fail the run
     - ``twotone``: -40, -35, -30 dBm a tone, IM3 slope outside 3 +- 0.3
       fails (rfmeas.twotone.SlopeError), im3_min_dbc printed;
       ``iip2_tran``: -50 and -40 dBm, each level also with the input
       inverted and the product from the pair's even part, IM2 slope
       outside 2 +- 0.2 fails; tests/test_twotone_linear.py and
       tests/test_iip2_tran.py: linear networks through the same code
     - floor -110.8 dBc IM3 at 450 MHz (the test); IIP2 plan: no product
       above -100 dBc from a linear network, and the nominal circuit's
       paired product near -220 dBc (doc/notes/iip2-bench.md). ``make
       twotone`` at tt prints IIP3 with slopes 3.05-3.15 at 48, 100, 200,
       450, 700 and 855 MHz (doc/notes/im3-slope.md). A simulator error odd
       in the drive (IIP2 +83 dBm, slope 3) and fourth-order bending of good
       draws at -30 dBm made the bench refuse draws; both mended
       (doc/notes/iip2-bench.md)
   * - DR9: gain steps would starve the CS pair
     - serious
     - N_G mirror, M5 and M6 built as three slices a half, switched together
     - I6/I4 and cmo at every slice count and corner, with the gain-step
       mode
     - later mode; pending
   * - DR10: the IIP2 row rests on a model whose IIP2 error had no limit
     - serious
     - transistor IIP2 held on its own rows
     - ``iip2_tran`` command bench: transistor two-tone at 200/250 MHz on
       the full ``lna`` netlist; rows iip2_transistors (6 draws a corner),
       iip2_transistors_typical (16 at tt), at least +35 dBm; model_iip2
       (abs error at most 1.5 dB) waits for the model; ``make mc`` over 40
       draws (doc/mc/)
     - signoff run: 16 draws at tt +41.8 to +58.6 dBm, row met; six a
       corner: worst +37.5 (ss_hot), +40.6 (ss_cold), +45.7 (ff_cold),
       +43.6 dBm (ff_hot); two ff_hot draws refused by the operating-point
       check (M6's current above 2 mA), so iip2_transistors is open
       (doc/notes/cm-source-range.md). ``make mc SEED=7``: 40 draws at tt,
       +37.7 to +70.5 dBm (doc/mc/tt-seed7.md). Model side pending
   * - DR11: IIP2 shown only for a source grounded at its centre
     - serious
     - both sources, the worse result is the figure
     - ``iip2_tran`` with the grounded-centre and the floating 100 ohm
       source (fixture ``srcfloat``) on the same draw, whose operating
       points must agree; ``iip2`` likewise (with the model)
     - the two sources differ by less than 1-4 dB on every draw run, the
       floating one not always worse: the terms that set IIP2 are
       differential currents made in the core (doc/notes/iip2-mismatch.md).
       Worse source held by the rows; tests/test_iip2_tran.py picks the worse
       in both orders
   * - DR12: model_iip3 passed any large negative error
     - serious
     - every model error figure is the absolute difference
     - ``model`` bench; a test with the model 6 dB low must fail
     - not built; pending (dilnac:spec:model_iip3)
   * - DR13: CI time with mismatch and extraction
     - serious
     - IIP2 draws 6 a corner and 16 at tt; two tone levels; runs of 60 ns
       with a 20 ns window, made possible by the input-inverted pairs and
       the fit's drift terms; ``twotone`` 300 ns runs with a 200 ns window
       after 100 ns; the extracted core merged to the schematic's instances
       and order (layout/merge.py, make pex)
     - the signoff run's time; one seed's currents alike on both netlists
       (drawn core)
     - signoff run with 46 IIP2 draws: 9 min 20 s on 8 cores, 68 min of
       CPU; one IIP2 draw (both sources, eight 60 ns runs) about 90 s of CPU,
       one twotone corner 160-190 s. On the merged extracted core (176
       instances, 4.5 pF of wiring in 697 capacitors), the clean-clone
       CI run: 11 min 33 s on 8 cores in all, 641 s of it dilnac's spec
       group; tests/test_extracted_draws.py passes (below)
   * - DR14: benches reach into the core by device names that extraction
       drops
     - serious
     - read the core through its ports and named nets; ``cmloop`` breaks the
       loop at vctl
     - every bench on the extracted core; each figure at tt compared before
       and after the move on the schematic; tests/test_runit.py,
       tests/test_cmloop_copy.py
     - signoff run on the extracted core: every bench gives figures at
       every corner. Before and after the move, on the schematic at tt: ac,
       noise, zin, twotone and iip2_tran (two draws) equal within 1e-6;
       cmloop 0.03 deg apart, because the old copy lacked the wire loads
       (doc/notes/cmloop-wire-loads.md); mirror currents from the resistor
       voltages within 1.04 % of the device currents over 46 mismatch op
       points, I5 and I6 exact
   * - DR15: seed k on the extracted core is another circuit
     - serious
     - the merged, order-keeping netlist of DR13; model parameters measured
       on it
     - tests/test_extracted_draws.py: two draws at tt on the schematic and
       on the extracted core, I4/I2 of each half
     - agree within 0.003 % (test bound 0.02 %), the draws differ by 0.2 %;
       the first merge drew other mismatch (the kit's branch for a given
       ``as``), mended (doc/notes/extracted-draws.md)
   * - DR16: wire-load estimates inside a drawn cell fail its LVS
     - serious
     - estimates in cells/lna.spice on the nets between blocks (gp, gn,
       outp, outn, inp, inn, cmo), to vss and between coupling nets; none
       inside a cell LVS compares
     - every bench at every corner with the loads; LVS of the drawn core
     - signoff run: every row met at the five corners with the loads in
       (gain at least 15.59 dB, S11 at most -10.57 dB, NF at most 3.54 dB);
       the loads cost 0.3 dB at 860 MHz before the gp pole's compensation
       (doc/notes/gain-droop.md). The core's estimates went with its layout:
       signoff run of signoff/lna_core.toml, LVS match, DRC clean; the
       planted drain swap fails LVS (doc/notes/core-layout.md)
   * - lesser points: channel-length modulation of M3 moves N_PF; the vbcg
       replica must copy M1's Vds
     - lesser
     - M3 has a PMOS cascode (gate on vss); the bias replica copies M1's Vds
       (doc/notes/bias-vds-tracking.md)
     - ``ac`` prints zin_dm_ohm at every corner
     - signoff run: zin_dm 42.0 (ff_cold) to 55.4 ohm (ss_hot); at the
       crossings 44.0 ohm with the low rppd corner (doc/crossings.md): gm1
       follows the constant-gm bias's resistor, not N_PF
