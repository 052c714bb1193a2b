dilnac: design review table
===========================

One row for each finding (DR1-DR27) of the plan's design review ("dilnac
plan: design review", its rounds on the first plan and on stages 5 to 9),
and one for its lesser points: the failing case, its severity (serious when the case lets a row pass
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
     - each half as polynomials in its node voltages (pin, mirror gate,
       output, CS gate), solved by harmonic balance with Rs, the chokes and
       the cross-coupled feedback in both modes (model/)
     - tests/test_model.py: a synthetic cubic M1 whose IM3 vanishes at
       gm5 = gm1 N_G and takes the hand result 20 % either side of it;
       model against transistors on the same draws (``model_iip3``,
       ``model_iip2``)
     - the test passes (IM3 below 1e-12 of the tone at the cancelling,
       within 0.1 % of the hand result off it). Signoff run: the model's IIP3
       within 0.77-0.96 dB of the transistor two-tone at all five corners
       (model_iip3 met); the first model, with no nonlinear charge, was
       1.5-2.3 dB optimistic (doc/notes/model-iip2.md)
   * - DR6: R_L mismatch and CM conversion set IIP2
     - serious
     - R_L 10 um wide, budget 4 %; the model carries each half's output
       conductance, the CM node and its loop in its measured network
     - ``iip2`` at five corners, 40 draws (the model);
       tests/test_model_rl_offset.py: R_Lp 1 % high (0.55 ohm in series) in
       the extracted core, ``iip2_tran`` with the model at tt without
       mismatch; on transistors, one error forced at a time
       (doc/notes/iip2-mismatch.md)
     - the test passes: transistors +59.6 / +64.3 dBm (grounded /
       floating; +66.1 / +71.1 without the offset), the model +60.1 /
       +65.5 dBm (on the core of 1e23fd2). Signoff run of ec4a7de, the
       model over 40 draws at each corner: worst +35.11 dBm (ss_hot draw
       33), every one of the 200 draws ran (M6's current by construction,
       DR17, DR19), so the iip2 row is met; the stretch's +40 dBm is
       missed at ss_hot and ff_hot (doc/notes/iip2-margin.md). The halves'
       mirror ratio N_G agrees within the own row ng_match (at most 1 %
       without mismatch); the planted fault m4_unit_missing (one M4 unit
       of the p half unconnected, schematic and layout) fails it at every
       corner, caught
   * - DR7: mismatch drawn per block is another circuit
     - serious
     - the model's block simulations run on the full ``lna`` netlist in the
       benches' instance order (model/blocks.py)
     - ``iip2_tran`` runs the model on its own draw and refuses a figure
       when the model's operating point differs from the transistor run's
       by more than 1e-4 (tests/test_model_iip2_tran.py plants a 0.6 % difference)
     - signoff run: every draw that ran gave the model's figures, so each
       model operating point matched its transistor run's; the test of a
       different draw passes
   * - DR8: two-tone benches may read ngspice's numerical floor
     - serious
     - gear, reltol 1e-5, tmax 10 ps (``iip2_tran``: reltol 1e-4, tmax
       20 ps, its input-inverted pairs taking the simulator's odd error
       out; doc/notes/bench-cpu.md), windows of whole periods of the tone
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
       (headers in every PMOS unit, M5's slices switched at Rb's DC end)
     - the operating-point check's ranges scale with the slices on, read
       from the enables (I4 a slice against M2's, I5 and I6 a slice, I6/I4,
       cmo within 20 mV); the ``modes`` bench judges mid's and low's as rows
       opcheck_mid and opcheck_low at the five corners; the planted fault
       slice3_on_slice2_enable (slice 3's M5 switches on slice 2's enable
       complement) must fail opcheck_mid
     - signoff run of 2b7349d: no rule fails in any mode at any corner; the
       fault is caught (4 to 6 rules fail in mid mode at the five corners)
   * - DR10: the IIP2 row rests on a model whose IIP2 error had no limit
     - serious
     - transistor IIP2 held on its own rows; the model's error on the same
       draw held by ``model_iip2``
     - ``iip2_tran`` command bench: transistor two-tone at 200/250 MHz on
       the full ``lna`` netlist, then the model on the same draw; rows
       iip2_transistors (6 draws a corner), iip2_transistors_typical (16 at
       tt), at least +35 dBm; model_iip2 (the larger abs error of the two
       sources, at most 1.5 dB); ``make mc`` over 40 draws (doc/mc/)
     - signoff run of ec4a7de: 16 draws at tt, worst +40.20 dBm; six a
       corner, worst +41.48 dBm (ss_hot draw 3); both rows met, no draw
       refused. The model on the same 30 draws: 23 within 1.5 dB; the
       seven misses (1.55-9.02 dB) are well-balanced draws where one
       source's transistor IIP2 lies above +55 dBm (all but ff_hot draw
       1); model_iip2 open (doc/notes/model-iip2.md)
   * - IIP2 at ss_hot under +35 dBm outside the draws run on transistors
     - serious
     - none yet: three attempts (doc/notes/iip2-ss-hot.md)
     - row iip2_transistors_ss_hot (12 draws); ``make mc SEED=7
       CORNER=ss_hot``
     - unmet: draw 11 +34.51 dBm, seed 70025 +29.64 dBm
   * - DR11: IIP2 shown only for a source grounded at its centre
     - serious
     - both sources, the worse result is the figure
     - ``iip2_tran`` and ``iip2`` with the grounded-centre and the floating
       100 ohm source (fixture ``srcfloat``; the model's hb.external) on the
       same draw; tests pick the worse and the larger error in both orders
       (tests/test_iip2_tran.py, tests/test_model_iip2_tran.py,
       tests/test_model.py)
     - signoff run (of 1e23fd2): the worse source is the figure on every draw; the two
       sources differ by less than 4 dB on the transistors, and the model
       follows each within the errors of DR10; neither source is always the
       worse (doc/notes/iip2-mismatch.md)
   * - DR12: model_iip3 passed any large negative error
     - serious
     - every model error figure is the absolute difference
     - ``model`` bench at every corner (iip3_error_db); tests/test_model.py:
       a model 6 dB low, and 6 dB high, prints +6 dB, over the locked
       1.5 dB of model_iip3 and model_iip2
     - the test passes; signoff run: iip3_error_db 0.77-0.96 dB at the five
       corners, model_iip3 met
   * - DR13: CI time with mismatch and extraction
     - serious
     - IIP2 draws 6 a corner and 16 at tt; two tone levels; runs of 40 ns
       with a 20 ns window at a 20 ps step, both sources in one ngspice
       run, made possible by the input-inverted pairs and the fit's drift
       terms; ``twotone`` 300 ns runs with a 200 ns window after 100 ns, of
       which the ``model`` bench runs the -35 dBm one alone; the block
       simulations' charge from one ``sp`` analysis an operating point; the
       extracted core merged to the schematic's instances and order
       (layout/merge.py, make pex)
     - the signoff run's time; one seed's currents alike on both netlists
       (drawn core)
     - signoff run with 46 IIP2 draws: 9 min 20 s on 8 cores, 68 min of
       CPU; one IIP2 draw (both sources, eight 60 ns runs) about 90 s of CPU,
       one twotone corner 160-190 s. On the merged extracted core (176
       instances, 4.5 pF of wiring in 697 capacitors), the clean-clone
       CI run: 11 min 33 s on 8 cores in all, 641 s of it dilnac's spec
       group; tests/test_extracted_draws.py passes (below). With the model
       (200 model draws, the model on the 46 transistor draws, the model
       bench at five corners, the planted m4_unit_missing): the clean-clone
       CI run of a540824, 25 min 21 s on 8 cores in all, 1319 s of it
       dilnac's spec group; a model draw's block simulations 8 s at tt,
       27 s at ss_cold (doc/notes/model-iip2.md). Then (doc/notes/bench-cpu.md):
       an ``iip2_tran`` draw 107-166 s down to 43 s, an ``iip2`` run 12.4 s
       to 7.1 s, a ``model`` corner 325 s to 105 s, the figures within
       0.06 dB on the same draws; these four benches about 178 CPU-minutes
       of a CI run down to about 87; with the block simulations started
       from nodesets, the clean-clone CI run of 56338dd took 16 min 29 s on
       8 cores and 114 CPU-minutes in all (DR21)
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
   * - DR17: a slow trim of M5's bias hides from the settle row
     - serious
     - no second path onto M5's bias: I6 = I5 - I4 set by construction, a
       replica of M5 (1/6, 16 instances) with its drain held at the output
       common mode by its own amplifier, fed by copies of the M2-like load
       (cells/bias.spice, doc/notes/i6-replica.md)
     - ``startup`` times M5's current of each half with the reference and
       the output CM, and holds I5 and I6 of each half against the
       operating point in its final state, at every corner; ``[[fault]]``
       slow_m5_trim (tests/faults/slow_m5_trim.patch: a copy of M6 at vctl,
       filtered over 4 us, takes current from the replica) must fail
       spec:settle; tests/test_startup_settle.py
     - signoff run of ec4a7de: settle_us 2.93 (ff_cold) to 4.26 us (ss_hot),
       met at the five corners; every final I5 and I6 within 0.007 % of its
       operating point; with the fault planted the old rule (reference and
       output CM alone) would read 2.1-3.2 us, settle_us reads 9.8-20 us,
       the row fails, caught (doc/notes/slow-m5-trim.md)
   * - DR18: a slice step moves the output common mode by 0.3 V
     - serious
     - the plan's fix, a shunt of about 1 kohm across each slice's Rb for
       about 100 ns at each move, did not hold the row (319.9 mV at tt,
       signoff run of 2b7349d): the headers and the gate were timed against
       each other to a nanosecond. Fixed instead by a move in three states
       of (en, chg): the control block raises chg, flips en A = 32 clocks
       later and drops chg B = 36 clocks after, and lna_core's decoder turns
       on the slice's M6, then M5 (through its Rb), then M4 (backwards on
       the way down), so the CM loop only ever cuts I6 by one M6 and meets
       every larger step by raising I6; the headers' gates through rhigh
       (about 0.3 and 0.12 us), M5's pull-down a weak 0.15 / 10 um; the Rb
       shunts removed (doc/notes/modestep.md, attempt 4)
     - the mode-step bench's excursion row, at most 50 mV at tt and ss_hot
       (``modestep``: the control block's synthesised netlist through
       d_cosim and the kit's buffers on transistors, its reset walk low ->
       mid -> high, then mid, low, mid, high requested, each move inside
       its chg pulse; tests/test_modestep.py, which also fails an enable
       that flips outside its pulse); ``ctrlstep``, the low -> mid step
       with the whole netlist on transistors at tt (stretch row)
     - before the fix: 319.9 mV at tt, 308.2 mV at ss_hot (signoff run of
       2b7349d and the clean-clone CI run of 82c512e), after three attempts
       at timing the shunt (doc/notes/modestep.md). With the fix, on the
       extracted core with the control block driving it (``signoff sim
       signoff/dilnac.toml modestep --corner tt``, then ``ss_hot``): 29.4
       mV at tt and 30.7 mV at ss_hot, met; the schematic 23.9 and 23.8 mV.
       Clean-clone CI run of 91da20a: modestep 29.4 mV (tt) and 30.7 mV
       (ss_hot), settling 2.69 and 2.76 us from chg's rise; ctrlstep 29.5 mV
       at tt; met
   * - DR19: the I6 budget ignored the I6/I4 rule
     - lesser
     - nominal I6 0.8-1.4 mA and I6/I4 at most 0.3 at every corner and
       crossing (the replica of DR17)
     - own rows i6_p, i6_n (ac.i6_p_ma, ac.i6_n_ma, 0.8-1.4 mA) and
       i6_i4_p, i6_i4_n (at most 0.3) at the five corners; ``make
       crossings`` records them at the 14 crossings; the operating-point
       check over every mismatch draw of every row
     - signoff run of ec4a7de: I6 0.927 (ss_cold) to 1.288 mA (ff_hot),
       I6/I4 0.226-0.242, all four rows met; no draw refused in the 200
       model draws or the 46 transistor draws; at the 14 crossings
       (doc/crossings.md) I6 0.88-1.36 mA, I6/I4 at most 0.242. Over 40
       operating points a corner (doc/notes/i6-replica.md) I6 0.49-1.66
       mA, sigma 0.152 mA at tt
   * - DR20: a two-bit mode word synchronised bit by bit
     - serious
     - a request taken when the synchronised word reads the same on two
       consecutive clocks
     - ``ctrl_tb`` (tb/ctrl_tb.sv): a reference model of the sequence
       against rtl/lna_ctrl.sv clock by clock, 400 seeded random requests
       with the two bits changing 0 to one clock apart, directed changes
       straddling an edge for each two-bit change; rows ctrl_checks and
       ctrl_mismatches; the planted fault ctrl_no_filter
       (tests/faults/ctrl_no_filter.patch: the word of the clock before
       taken every clock) must fail ctrl_mismatches
     - met: 381371 checks, 0 mismatches; the planted copy 1336 mismatches
       (`signoff sim signoff/dilnac.toml ctrl_tb` of a9194ee and the patched
       copy run by hand; the fault's own run is in the sign-off's faults
       group)
   * - DR21: the mode benches do not fit CI
     - serious
     - the mismatch benches made cheaper where every figure stays within
       0.1 dB (doc/notes/bench-cpu.md): iip2_tran with both sources in one
       run, 40 ns runs at a 20 ps step; the model's charge from one
       S-parameter analysis an offset; the ``model`` bench's transistor
       IIP3 from the twotone deck's -35 dBm run alone. Not done: one
       command bench for ``twotone`` and ``model``, since the locked rows
       name both twotone.iip3_dbm and model.iip3_error_db and signoff
       takes a row's figure from the bench its name gives. The mode-step
       bench without the 10 ps step: ngspice's own step, 2 ns at most, the
       control block's netlist through d_cosim with its clock a 27 MHz sine
       (a pulse source's breakpoints cost 2.5 times the CPU); the whole
       netlist on transistors in one 3.2 us run at tt, started from the
       flip-flops' state by .ic. Since then: iip2_tran started from each
       draw's own operating point, a 5-25 ns window at a 30 ps step, two
       resets in place of nine; twotone at 30 ps
     - the clean-clone CI run's CPU-minutes and time on 8 cores, in the
       README
     - clean-clone CI run of 82c512e, with the gain modes' switches and the
       control block: 21 min 26 s on 8 cores, 132 CPU-minutes in all, within
       150 (e232cd9 before this stage's cuts: 173); the cuts' figures within
       0.02 dB of the slower code on the same draws (doc/notes/bench-cpu.md).
       The mode-step benches with the control block through d_cosim at tt
       and ss_hot (2.4 CPU-minutes) and the one step with its whole netlist
       on transistors at tt (ctrlstep, 3.2 us, 4.8 CPU-minutes) are in it
       (doc/notes/ctrl-cosim.md)
   * - DR22: bypass entry and exit overlap paths of opposite sign
     - serious
     - overlap the CM holds, not the RF paths
     - a bypass entry and exit run judged at each state of the sequence
     - not built yet (stage 8, bypass); on signoff/pending
   * - DR23: bypass IIP3 at the two-tone levels reads the floor
     - lesser
     - bypass tones at -20, -15 and -10 dBm, with the floor test carried
       to them
     - the bypass IIP3 row
     - not built yet (stage 8, bypass); on signoff/pending
   * - DR24: reset switched two slices at once
     - lesser
     - reset to bias on, slices off and bypass on, then the normal sequence
     - ``ctrl_tb``: every output bit after each reset (also resets in
       bypass and mid-sequence, one shorter than a clock) checked with
       $isunknown (row ctrl_reset), and the reference model's reset walk
       (bias on, slices off, bypass on, then W clocks, en_byp off, one
       slice a move) compared clock by clock (ctrl_mismatches), with the
       invariants (slice 3 only with slice 2, en_core or en_byp always on,
       D clocks between moves, one chg pulse a move)
     - met: 0 unknown bits, 0 mismatches (`signoff sim signoff/dilnac.toml
       ctrl_tb` of a9194ee)
   * - DR25: the gp pole budget was stale
     - lesser
     - judge the CG path's flatness and the CG-CS phase at 860 MHz in each
       mode
     - ``modes`` bench, outputs shorted at RF: rho, the CG path's current
       over the CS path's at 860 MHz against 100 MHz; rows cancel_860_* (at
       least 6 dB of M1's noise cancelled), cg_flat_* (\|rho\| from -3 to
       +2.8 dB) and cg_cs_phase_* (within 15 degrees) in each mode at the
       five corners (doc/notes/cg-cs-phase.md)
     - signoff run of 2b7349d: \|rho\| 1.09-2.40 dB (ff_hot), phase -8.6 to
       -11.5 degrees (ss_cold), cancelling 8.4 dB (ff_hot) or deeper, met in
       all three modes; the mode moves them by 0.05 dB and 0.5 degrees. A
       first box at 10 degrees, set on the schematic's phases, refused the
       extracted core's; the box was re-cut on the same 6 dB boundary
   * - DR26: the pin budget is already exceeded, and bypass adds to it
     - lesser
     - a pin budget that counts the switches, on the pin side of the series
       MIM
     - ``ac`` prints pin_cap_860_pf at its mode, the ``modes`` bench each
       mode's (pin_cap_860_high/mid/low_pf), the gain modes' switches drawn
       and extracted; the budget pin_cap_budget stays on signoff/pending; the
       bypass switches' part is stage 8
     - signoff run of 2b7349d: 2.05 (ff_hot) to 2.54 pF (ss_cold, a
       mismatch draw) in high mode, up to 2.70 pF in low mode (ss_cold),
       against 2 pF; S11 -9.2 dB or better in every mode (low, ss_hot);
       unmet budget on signoff/pending; the bypass part not built
   * - DR27: a bias extracted a device a finger meets its budget by
       artefact
     - lesser
     - merge the bias and CM amplifier extractions into the schematic's
       instances, as the core's are
     - the bias's and CM amplifier's layouts and merged extractions
     - not built yet (stage 9); on signoff/pending
   * - lesser points: channel-length modulation of M3 moves N_PF; the vbcg
       replica must copy M1's Vds
     - lesser
     - M3 has a PMOS cascode (gate on vss); the bias replica copies M1's Vds
       (doc/notes/bias-vds-tracking.md)
     - ``ac`` prints zin_dm_ohm at every corner
     - signoff run: zin_dm 42.0 (ff_cold) to 55.4 ohm (ss_hot); at the
       crossings 44.0 ohm with the low rppd corner (doc/crossings.md): gm1
       follows the constant-gm bias's resistor, not N_PF
