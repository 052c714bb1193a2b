# The model on the gain-mode netlist

**Symptom.** With the gain modes in the core, M5 is three slices a half,
each with its own gate g5p_s1..s3 (g5n_s1..s3) behind its own C5, Rb and
C_N, and `lna` has the mode controls en_s2, en_s3, chg_s2, chg_s3. The
model's block deck still named the old single gates g5p/g5n and
instantiated `lna` with its old ports. With the six gates as nodes (twelve
in all), the block deck's first charge run never returned: ngspice stayed
in its S-parameter analysis for more than five minutes, at 100 % of a core.

**Cause.** ngspice 45's `sp` does not return with more than ten ports. A
network of resistors from N ports to one node (z0 = 0.1 mohm, as the
block deck's holds) returns at once with N = 8, 9 and 10 and hangs with
N = 11 and 12. The port numbers cannot be moved between analyses either:
`alter @v10[portnum] = 0` ends ngspice with "incomplete CKTunsetup()".

**Fix.**
1. Tried first: the charge's admittance from AC runs at 200 MHz, one a node
   driven (twelve a charge operating point, 156 for IIP2), each solving the
   offset operating point again from the deck's nodesets: the figures were
   right, the charge runs took 11.3 s of a 22 s draw (ngspice's CPU, tt
   sample 1).
2. Kept: `sp` in three decks of their own (model/blocks.py, `port_sets`,
   `charge_deck`), holds closed at the operating point from the start and
   the same nodesets. The twelve nodes are three groups of four and each two
   groups one deck's eight ports, so every pair of nodes, and so every entry
   of Y, is in one deck; an entry comes from the first deck that holds both
   its nodes. The three decks take 8.6 s. The iip2 figures of four draws and
   the nominal run at tt agree with item 1's to the printed digit.

**Cost.** A draw of the `iip2` bench at tt takes 21 s of ngspice (the
operating point 1.9 s, the main deck 10.5 s: AC at the twelve nodes and ten
sweeps, the charge decks 3 x 2.9 s) against 6.1 s for the eight-node model
on the netlist before the modes (1.4 s and 4.7 s, same draw number). The
netlist's new devices cost about a third more a Newton iteration; the
twelve nodes the rest (12 AC columns instead of 8, six gate sweeps instead
of two, three charge decks). With the outputs' sweep below, `signoff sim
... iip2 --samples 4 --at mode=2 -j 1` took 113 s of CPU for its five runs,
22.6 s a draw.

**The outputs' cross term (mid mode).** In mid mode the model missed the
transistors on tt draw 1 by 3.3 dB (floating source: model +55.6,
transistors +52.3 dBm) and on draw 2 by 1.5 dB. The off slice's dummy load
(510 ohm, an NMOS switch, 510 ohm from outp to outn, on in mid and low mode)
sees both outputs, and no sweep moved the two together. With a linear
100 ohm resistor in place of the dummy switches on a scratch copy (the
switches kept as instances on nodes of their own, so that the kit's draws
stay), draw 1's transistor IIP2 rose by 0.8 dB (grounded +51.4 against +50.5
dBm) and the model's by 0.2 dB. Fix: a sweep of the two outputs together
(model/blocks.py, sweep D), each output's terms in the other's voltage in
the harmonic balance (halves.Half.cross). The errors are then 1.6 / 2.2 dB
(grounded / floating) on draw 1 and 0.8 / 0.9 dB on draw 2; high mode moved
by 0.003 dB at most. Draw 1 in mid mode still misses the 1.5 dB of the
model_iip2 row: not found yet.

**Seen on the way: the outputs are unbalanced by 3 fF.** Without mismatch
the model's IIP2 at tt fell from +127 dBm (the eight-node model on the
netlist before the modes) to +89 dBm. In high mode the admittance at outp
exceeds that at outn by 3.7 uS at 200 MHz (3.0 fF); before, the halves
agreed to 1e-11 S. The dummy loads' switches xsx_s2 and xsx_s3
(cells/ng_mirror.spice, 40 um, ng = 8) both have their drain on the p side,
and an even finger count gives drain and source unequal junction areas. With
xsx_s3's drain and source exchanged on a scratch copy of the netlist, the
outputs agreed to 1e-10 S and the nominal IM2 fell below the model's
numerical floor (no slope of 2). With mismatch the draws lie at +46 to +52
dBm, so this product is 37 dB or more below theirs; the cell is left as it
is here.

**DR6's R_L-offset test on the core with the switches.** With the drawn
core's new extraction (make pex), tests/test_model_rl_offset.py failed: its
reference, the core without the offset, was the old core's (+66.1 / +71.1
dBm). `iip2_tran` at tt without mismatch on the new extraction gives +74.1
dBm grounded and +69.6 dBm floating (the model +76.1 / +70.8). With the 1 %
offset on R_Lp the transistors give +63.8 / +71.2 dBm and the model
+62.7 / +71.4: it follows within 1.1 and 0.2 dB, but under the floating
source the offset does not move the transistors, whose own imbalance there
is about the offset's product and partly against it. Fix: the references
are the new extraction's, the model's agreement and the offset's move are
two tests, and the move under the floating source is a listed expected miss
(strict, so that it is seen when it passes again).
