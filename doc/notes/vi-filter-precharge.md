# I_fix filter precharge and ring start

The fixed current is set by the gate of Nfx, which is filtered by Rlp and Clp (2 MΩ, 2 pF, 40 kHz). During bias settle (bias_fast high) a switch used to short Rlp, so Clp charged straight from nfix. The node nfix is fed only by the 20 µA reference mirror, so the capacitor took most of that current for about 45 ns. Over that time the current into Rrx and Nrn1 fell, which pulled vref down to 0.20 V (0.257 V when settled), and I_fix stayed near zero.

The ring did not start in this state. At a swing of 0.20 V the lvt load diode hardly conducts, so the vbn device carries the whole replica current, and the balanced ring outputs settle at about 35 mV where the vbn device is in triode. The stage gain there is below what a three-stage ring needs, and with the 15 ns bias_fast pulse of the closed-loop deck the filter was then frozen at about a third of its final voltage. Once the bias is at its design point, a 1 mV kick from the balanced point grows into full oscillation at every corner, in bands 0 and 7 at both ends of the control window and in band 3 at its 6 GHz point, so the ring itself did not need a change.

Clp is now charged from a 32 times copy of the nfix divider (mirror, resistor and diode scaled together, 0.64 mA), which is switched on only while bias_fast is high. The mirror gate of the copy is passed through a transmission gate and pulled to vdd afterwards, so the copy draws no current in operation. The filter node is driven through two series switches whose middle node is tied to nfix after bias settle. A single switch to the unpowered copy leaked enough at 125 °C to hold nfg 12 mV below nfix (5 % of I_fix), and with the tied middle node the DC offset is back to the 0.2 to 0.3 mV of the original circuit.

The switches are 64 fins each, which gives a filter time constant of 1.2 ns at tt and 0.83 ns at ff during bias settle. The remaining error at the end of the 256 ns bias settle phase is the static offset of the copy. When bias_fast falls, charge from the switches moves nfg by about 0.3 mV (tt), which Rlp removes with its 4 µs time constant.

The startup testbench (whole core, vctrl held at the 6 GHz point of each corner, bias_fast high, no initial condition on the ring) gives the figures below. The ring start is the time after which every ring period is within 1 % of the final one, and the settle times are to within 1 mV of the final value, all from the start of the supply ramp.

| Corner | Band, vctrl | ring_start_ns | bias_settle_ns | filter_settle_ns | filter_error_mv | ring_ghz |
|---|---|---|---|---|---|---|
| tt | 3, 0.394 V | 15.3 | 14.4 | 9.7 | -0.001 | 6.001 |
| ss | 6, 0.390 V | 24.3 | 25.1 | 12.6 | -0.021 | 6.009 |
| ff | 0, 0.362 V | 10.7 | 9.8 | 6.8 | -0.001 | 5.953 |

The ring start is now set by the swing loop. While vbn is low the replica diode clamps vrep a few tens of millivolts above vref, so the swing amplifier runs on a small error and vbn rises at 8 to 30 mV/ns, and the balanced ring becomes unstable only once vbn is close to its final value.

## Precharge from nfix under mismatch

The copy of the nfix divider sat from -8 to +95 mV off nfix over seven seeds of 10 mV per device at tt, so releasing bias_fast moved I_fix by up to 41 %. The copy is gone. bias_fast now closes a two-fin transmission gate across Rlp, so Clp charges from nfix itself and holds exactly its voltage when the gate opens. To keep the charge within the bias settle, Clp fell from 2 pF to 0.5 pF and Rlp rose from 2 to 8 MΩ, which keeps the 4 µs time constant. nfix is fed only by the 20 µA reference mirror, so vref sags while Clp charges and the ring starts later than before (about 22 ns at tt against 15 ns). The startup testbench now runs longer so that it covers the charge.
