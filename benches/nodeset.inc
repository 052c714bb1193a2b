* dilnac benches: starting values for the operating point (DR4)
* The bias block's loops, the CM loop and the cross-coupled input pair made
* Newton's first try fail at most corners, and gmin and source stepping then
* failed at some corner and mode once the gain modes' switches were in
* (doc/notes/op-convergence.md). These values (the output common mode at
* 0.45 vdd, the CM amplifier's output vctl at 0.4 vdd, the bias block's vb5
* and vbcg near their typical levels) seed
* the first iterations only; ngspice then releases them and solves the
* circuit itself, so the operating point does not depend on them (the same
* to 3e-8 V at ff_cold where stepping also converged).
.nodeset v(xdut.cmo)={0.45*vdd} v(outp)={0.45*vdd} v(outn)={0.45*vdd}
.nodeset v(xdut.vb5)={0.5*vdd} v(xdut.vbcg)={0.4*vdd}
.nodeset v(xdut.vctl)={0.4*vdd}
