# Ring noise operating point fails at ff

The noise currents of the ring come from `.noise` at bias points of its cycle, with all six stage outputs held by sources at their transient values and `vbp` and `vbn` held at their running levels. At ff the operating point of the seventh of twelve bias points failed (gmin and source stepping failed, then "Timestep too small" in the transient operating point, development run of the model bench at ff). The held outputs sat between 0.009 and 0.088 V, and the free tail nodes started from the default guess.

The decks now set `.nodeset` on the three tail nodes at their levels from the same moment of the unkicked transient. All twelve bias points then converge at ff, and the ring noise runs cost 59 CPU s there.
