# Tail start-up detector

The current loop amplifier has an NMOS input pair, and at power-up both of its inputs (nref and vtd) sit near 0 V while the supply ramp lifts vbp to vdd through its decoupling capacitor. The amplifier is then dead and every tail stays off. A kick device pulls vbp down while a detector sees nref low.

In the first version the detector shared the middle node of the reference start-up pull-up (nsa), its NMOS had 4 fins and the kick device was lvt. The detector tripped only near 0.22 V on nref, close to the 0.25 V operating level, so nbs stayed at about 0.25 V whenever nref sat a little low and the kick device leaked current into vbp in normal operation. Sharing nsa also loaded the reference start-up, which hid the fault described in the note on the reference start-up.

The detector now has its own pull-up of two series rvt devices with their gates at vss, a 16-fin slvt NMOS that trips at 0.13 V (ss) to 0.20 V (ff) on nref, and an rvt kick device of 16 fins (about 0.5 mA at full gate drive). With the bias up, nbs is 11 mV (tt), 9 mV (ss) and 15 mV (ff), where the rvt kick device conducts nothing measurable. Against the old circuit, vbp moved by 0.2 mV at ss (the leak of the old lvt kick device) and by less than 0.02 mV at tt and ff.

The separate pull-up draws about 10 µA to ground through the released detector, which adds 7 µW to the bias power (1.110 mW at the tt lock point). The ring testbench at tt is otherwise unchanged: iq_min_ghz 1.418, iq_max_ghz 4.648, overlap_pct 14.24, kvco_ghz_per_v 6.151, band 3 locking at 0.3946 V, with no sweep point moving by more than 0.14 %.
