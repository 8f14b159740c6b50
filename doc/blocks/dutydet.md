# Duty detector

The detector tells the duty loop whether the duty of an output clock is above or below 50 %. Each of p and its complement n is averaged by a two-section RC ladder, and a StrongARM comparator clocked by cmp_clk compares the two averages. Transmission-gate switches swap the comparator inputs while chop is high, and an output select swaps the decision back, so dcmp keeps its meaning in both chop phases. A NOR set-reset latch holds the decision between comparisons. The block has 43 transistors.

| Port | Direction | Function |
|---|---|---|
| p | in | output clock whose duty is measured |
| n | in | complement of p, from the output buffer |
| cmp_clk | in | comparator clock from the logic, 250 MHz at most; a decision is taken on each rising edge |
| chop | in | chop phase, changed only between decisions |
| dcmp | out | high when the duty of p is above 50 % |
| vdd, vss | supply | |

## Averages

Each side is 18 kΩ into 1 pF, then 180 kΩ into 100 fF (all scaled by `rscale` and `cscale`). The second section has ten times the impedance of the first, so it hardly loads it. The differential average moves by 2·vdd per unit of duty, which is 14 mV per 1 % of duty at 0.70 V and 13.3 mV at 0.665 V.

The logic takes one decision every 32 reference cycles (128 ns). The table gives the time for a 10 % duty step to settle within 0.05 % of duty, and the ripple at the comparator input with a 2 GHz clock, which is the worst case because the ripple falls with frequency. The slower pole sets the tail, so a step of one or two codes (0.25 to 0.5 % of duty) settles within 0.05 % in about 85 to 110 ns at ss. Those are the steps that decide the final code, and the larger steps at the start of each phase only add reversals.

| Corner | Poles | Settling of a 10 % step to 0.05 % | Error at 256 ns | Ripple at 2 GHz |
|---|---|---|---|---|
| tt | 13.1 ns, 24.7 ns | 150 ns | 0.0007 % | 9 µV |
| ss | 18.9 ns, 35.5 ns | 216 ns | 0.016 % | 4 µV |
| ff | 8.4 ns, 15.8 ns | 96 ns | below 0.0001 % | 21 µV |

The ripple is at most 0.003 % of duty, so the phase at which cmp_clk samples it does not matter. The first node carries about 3 mV of ripple at ff and is not seen by the comparator.

## Comparator and chopping

The StrongARM has a 4-fin slvt input pair for overdrive at a mid-rail common mode, a lvt cross-coupled pair, and reset devices on both the outputs and the pair drains, so no charge from one decision remains for the next. A two-inverter buffer on cmp_clk gives sharp edges whatever drives it. The decision reaches dcmp about 65 ps after the rising edge of cmp_clk at tt.

With 10 mV of threshold mismatch per device, the input offset is about 14 mV one sigma, or 1 % of duty. The chop switches place that offset on opposite sides of the trip point in the two phases, and the logic cancels it by converging once in each phase and averaging the two codes. Each StrongARM output drives an equal inverter that is low during reset, so the state of the latch never loads the two outputs unequally and the comparator has no memory of its last decision.

Note that the output select acts on the held decision, so dcmp inverts as soon as chop changes and is valid again only after the next rising edge of cmp_clk. The logic must ignore the first dcmp value after a change of chop.

The detector compares p with n, so it finds 50 % only when n is the exact complement of p. Half of any rise-to-fall skew of the inverter that makes n in the output buffer appears as a duty error after trim.

## Results

From benches/dutydet.py with a 3 GHz clock and no mismatch. The clocks p and n come from equal inverters driven by complementary sources whose duty ramps at 0.005 % per ns, the chop phase changes after every decision, and the averages start from their steady-state values. The trip point is the duty of p against its complement, 50 + (duty of p - duty of n) / 2, seen through the averages one Elmore delay earlier, midway between the last low and the first high decision of each phase. Its resolution is ±0.02 %.

| Corner | trip_pct_chop0 | trip_pct_chop1 | CPU time |
|---|---|---|---|
| tt | 50.004 | 50.025 | 0.83 s per ns |
| ss | 49.997 | 50.017 | 0.84 s per ns |
| ff | 50.022 | 50.002 | 0.68 s per ns |

The CPU time is for the whole testbench. The detector alone costs about 0.5 s per ns at tt, because its 43 devices are evaluated at every 1 ps step of the 3 GHz clocks.

Both phases trip within 0.03 % of 50 % at every corner, so each chop phase is consistent and the difference between them is within the bench resolution.

One run with mismatch was made at tt (DUTYDET_VTMM=0.01, DUTYDET_SEED=3, a ramp of 0.02 % per ns and a window of ±120 ns, so the resolution is ±0.08 %). The trip points were 49.21 % and 50.91 % in the two phases, an offset of about 12 mV, and their mean was 50.06 %. No other seed or corner has been run with mismatch.
