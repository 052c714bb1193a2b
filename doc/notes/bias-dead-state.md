# bias: the beta multiplier can start itself without its start-up device

Runs: block benches of the bias cell (1 us and 1 ms supply ramps, five
corners), then the `startup` bench on the whole `lna` with the start-up
device disabled (the planted fault tests/faults/start_up_removed.patch).

Seen: with xmst never firing, the core still came up through leakage: in the
block bench at ff_hot even on a 1 us ramp; on the whole lna, `startup` gave
settle_us = 17.2 (tt), 18.9 (ss_hot), 13.0 (ff_cold), 3.0 (ff_hot) and never
(20, the time simulated) at ss_cold.

Cause: in weak inversion the source resistor carries too little current to
matter, so the loop gain of the K = 4 beta multiplier is about 4 (more with
the short PMOS mirror's drain-induced barrier lowering), and leakage grows
into the running state, slowly and not at every corner.

Fix: none to the circuit; the start-up branch is what makes start-up sure,
and with it settle_us is 2.7 us at tt. A hold-down device that kept the dead
state dead without xmst (an NMOS feeding the comparison mirror while s is
high) was tried and taken out again: it only served to make the planted fault
visible and fought the start-up's kick, which weakens the design. The fault is
caught as it is: the settle row fails at tt, ss_hot, ss_cold and ff_cold.
