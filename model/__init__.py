"""dilnac's behavioural model: each half as polynomials in its node voltages,
solved with the source, the chokes and the cross-coupled feedback by harmonic
balance.

    blocks   the block simulations (one ngspice run on the full lna netlist at
             the run's corner and seed): the operating point, the node
             admittance matrix of lna at its pins, outputs and mirror gates,
             and DC sweeps of two nodes at a time
    halves   the half's polynomials (M1's input current, the mirror, the CG and
             CS output currents, to fifth order) and the linear network; the
             terms gm1 (1 - N_PF) Rs = 1 (the match) and gm5 = gm1 N_G (the
             cancelling)
    hb       the harmonic balance, grounded-centre and floating source
    figures  IIP2, IIP3 (rfmeas.twotone, the benches' own intercept code),
             gain, and the noise factor from .noise's contributions
    bench    the command benches iip2 and model (signoff/dilnac.toml)
    iip2_tran  the command bench iip2_tran: the transistor IIP2 of one draw
             (rfmeas.iip2_tran) and the model's on the same draw
"""
