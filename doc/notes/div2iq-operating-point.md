# div2iq operating point

The first transient of d2c with the divider as its load stopped with "Transient op failed, timestep too small". The dynamic latch nodes of the divide-by-2 loop float in one clock phase and the loop has no unique DC solution, so the operating point did not converge.

The clock benches now start with `uic` and ramp the supply from zero in 50 ps. The latches settle in the first ring cycles, which the benches leave out of every measurement. DC sweeps of the converter alone (offset, input capacitance) load ck and ckb with kit inverters instead.
