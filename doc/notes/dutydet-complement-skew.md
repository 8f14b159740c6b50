# Trip point and the skew of the complement

The detector compares the average of p with the average of n, so it finds 50 % only if n is exactly the complement of p. In the testbench p and n come from equal inverters driven by complementary sources, and their rise and fall delays differ, so both clocks lose the same high time. The comparator then flipped at a duty of p of 49.73 %, although it was balanced.

The testbench now measures the duty of both clocks and reports the trip point as 50 + (duty of p - duty of n) / 2, which is the duty of p against its own complement. In the core, n is made from p by the complement inverter in the output buffer, and half of that inverter's rise-to-fall skew appears directly as a duty error after trim (1 ps is 0.15 % at 3 GHz).
