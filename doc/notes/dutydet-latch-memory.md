# Comparator that repeated its last decision

The first hold latch was a NAND set-reset latch driven straight from the StrongARM outputs. The gate capacitance that each output saw depended on the state of the latch (one NAND output high with its series device off, the other low), and the difference acted as an offset of more than 7 mV in favour of the previous decision. The comparator gave the same answer in both chop phases, so dcmp simply followed chop.

Each StrongARM output now drives an equal inverter, both of which are low during reset, and the inverters set a NOR latch. The latch state is then invisible to the comparator at the instant of decision, and the comparator resolves an input of a few millivolts in either direction.
