# PFD testbench operating point lost at ff

With the pump as load, the PFD testbench stopped at ff (0.735 V, -40 °C) before the first time point: "Transient op failed, timestep too small", with the trouble node inside the kit inverter that drives `ref`. The same deck solved at tt and ss, and the PFD alone solved at ff. At -40 °C the off currents are so small that several latch, pass-gate and stack nodes are held only by gmin, and the solver lost the pivot while stepping gmin and the sources. The KLU solver cured it once but failed again at ff when the pump gained more source cells, and KLU together with the shunt below failed at tt on the gate-load transistors of the delay chains.

The testbench now keeps the default solver and adds a 1 TΩ shunt on every node (`.option rshunt=1e12`, under 1 pA at the supply), which finds the operating point at all three corners. The circuits are unchanged, but any deck that holds the PFD and pump at ff, such as the closed loop, may need the same option.
