# Feedback divider operating point at ff

Every bench deck of the divider failed its transient operating point at ff (-40 C), with dynamic and true gmin stepping and source stepping all failing, while tt and ss solved. At time zero the clock is static, so the TSPC output nodes and the nodes between two series devices that are both off have no DC path except subthreshold leakage, which at -40 C is too small for the solver. A larger gmin (1e-10) did not help.

The bench sets `.option rshunt=1e10`, a 10 GOhm shunt from every node to ground. It draws at most 74 pA, which moves a dynamic node of 0.5 fF by about 0.15 mV over a 1 ns hold, far below anything the divider can see. Any deck that contains the divider with its clock starting static (the transistor loop at ff among them) needs the same option or an initial condition on those nodes.
