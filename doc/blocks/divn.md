# Feedback divider

The divider takes the I clock down by 8, 10 or 12 to the PFD and the logic. A TSPC toggle stage halves clk, a three-bit counter on that half-rate clock divides by 4, 5 or 6, and a TSPC flip-flop on clk retimes counter bit 0 into fb. The fb rising edge is launched by clk through the retiming output stage and one inverter, so its delay does not depend on the ratio or on the counter. The counter output has one clk period (217 ps at 4.6 GHz) to settle before the retiming edge. The block has 83 transistors, and clk sees 18 gate fins.

| Port | Direction | Function |
|---|---|---|
| clk | in | I clock, CMOS |
| en | in | low holds the divider in reset |
| div_sel0, div_sel1 | in | ratio select (0: 8, 1: 10, 2 or 3: 12), may change while running |
| fb | out | feedback clock, rising edge timed |
| vdd, vss | supply | |

## Counter

Every flip-flop is a positive-edge TSPC with its logic merged into the first stage. The counter bits Q0, Q1 and Q2 follow the next-state equations below, where the plus sign is OR and the dot is AND.

| Bit | Next state |
|---|---|
| Q0 | NOT (Q2 + Q1 · (NOT Q0 + NOT div_sel1)) |
| Q1 | Q0 |
| Q2 | Q1 · (div_sel0 + div_sel1) |

| div_sel | Ratio | Counter cycle (Q0 Q1 Q2) | Unused states |
|---|---|---|---|
| 0 | 8 | 000, 100, 110, 010 | 001, 011, 101, 111 |
| 1 | 10 | 000, 100, 110, 011, 001 | 010, 101, 111 |
| 2 or 3 | 12 | 000, 100, 110, 111, 011, 001 | 010, 101 |

Every unused state enters the cycle within two counter clocks (four clk cycles), so a power-up state or a change of div_sel while running costs less than one fb period. A plain three-bit Johnson counter (Q0 next is NOT Q2) would let 010 and 101 alternate at divide by 4. The term Q1 · NOT Q0 breaks that loop and changes no transition of the cycle.

## Reset

While en is low, every flip-flop has its precharged node pulled low and its precharge cut off, so every output stage drives its qb node high. The counter then sits at 000, the half-rate clock is held, and fb is low, whether clk is running or stopped. The first fb edge after en rises comes less than one fb period later.

## Results

From benches/divn.py at 4.6 GHz, with the fb load of two kit INVx1 inputs. The recovery is counted in fb periods from release (a start in an unused state, en rising or a div_sel change) to the first correct period. The maximum clock rate is checked in one run at 2.0, 4.6 and 12.0 GHz (divide by 8), and only when 12.0 GHz fails do three bisection runs between 4.6 and 12.0 GHz follow, so 12.0 is a lower bound.

| Corner | ratio_errors | recover_cycles_max | fmax_ghz | clk_to_fb_ps | clk_to_fb_spread_ps |
|---|---|---|---|---|---|
| tt | 0 | 0.83 | 12.0 | 11.4 | 0.53 |
| ss | 0 | 0.83 | 12.0 | 15.0 | 0.47 |
| ff | 0 | 0.83 | 12.0 | 9.2 | 0.26 |

The bench fails when a case has not settled within 2 fb periods, when fb shows an edge while en is low, when the 2.0 GHz step fails, or when the maximum clock rate is below 4.6 GHz. It simulates about 120 ns of deck time, with up to five dividers in one deck. A guard bounds its time step (3 ps near the source edges, 10 ps in between), and it takes 210 to 310 CPU s a corner (development runs of the bench on the last sign-off run's netlists). A single divider with its clock driver costs about 2.2 CPU seconds per simulated ns at tt with a 1 ps step. The divider draws 5.9 uA from its own supply at 3.0 GHz and divide by 12 (tt), not counting the clk gate charge that the driver supplies.
