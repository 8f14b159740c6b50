# Attempts on iq_spacing

The row allows 3° between clk_q and clk_i, untrimmed, worst over 20 seeds of 10 mV one sigma of threshold offset per device. Every figure here comes from the `iq` bench (schematic, nothing joined), which drives the core's clock path from vi and the ring at the nominal die's mode 2 lock point, with the trim cells at code 32.

## Starting point

The design as it stands, in development runs of `make bench NAME=iq` on the circuits of the logic issue, before any change for this row.

| Figure | tt | ss | ff |
|---|---|---|---|
| error_deg (worst seed, 117 at every corner) | 17.68° | 19.83° | 30.39° |
| one sigma | 7.25° | 7.67° | 11.19° |
| ring's share, one sigma | 6.81° | 7.29° | 9.60° |
| d2c's share, one sigma | 2.01° | 2.78° | 3.04° |
| div2iq, trim cells and output buffers, one sigma each | 0.57, 0.28, 0.20° | 0.88, 0.39, 0.32° | 0.58, 0.22, 0.13° |
| failed seeds | 0 | 1 (118) | 0 |

## Cause

Q comes from the master latch on ckb and I from the slave on ck, so the spacing of I and Q is the high time of ck, and each percent of duty error on ck moves it by 1.8°. The budget of the plan gave the d2c offset 0.8° and left the ring out. Under the specification's mismatch every instance draws 10 mV whatever its size, and the ring's input pairs are two instances of 5250 fins a side, so each stage carries about 10 mV of differential offset on a swing of about 0.25 V. That puts a DC offset between op and on, which d2c turns into duty. Runs at tt with offsets on one group of devices at a time found the input pairs of stages 1 and 2 dominant (−10.7° of −11.7° on seed 110), then the loads on vbl (up to 6.4°), while the diode loads, vi and the ring's bias added under 1°. In d2c the input pairs and mirrors give 1.2 to 1.9° each on the seeds tried.

## What would meet the row

More repeated instances cannot close a gap of about ten times, since offsets fall only as the square root of the count: the pairs would need about a hundred instances a side in every stage, which would also multiply the device count of every mismatch run. The spacing has to stop depending on the duty of ck. Two directions are open: a duty-cycle corrector on ck, whose own amplifier is built from repeated instances and averages ck against ckb, or AC coupling into d2c from one common bias, which removes the ring's DC offset but not d2c's. The attempts below tried both directions that need no new block. Each ran `benches/iq.py` at tt only (`SIGNOFF_CORNER=tt`), on a copy of the tree at commit dc3e59a with the change described, and none of them is in the design. Their device counts differ from the design's, so each seed draws other offsets, and seed numbers do not compare across attempts.

## Attempt 1: more instances in the ring

The ring's input pairs became ten instances of 1050 fins a side in every stage (two of 5250 before), and the loads on vbl 24 instances of 18 fins a side (eight of 54), the same fins in every case.

| Figure, tt | design | attempt 1 |
|---|---|---|
| error_deg (worst seed) | 17.68° | 13.53° (seed 110, ring at 8.51 GHz) |
| one sigma, mean | 7.25°, −0.67° | 4.16°, −0.05° |
| ring's share, one sigma | 6.81° | 2.84° |
| d2c's share, one sigma | 2.01° | 1.89° |
| cpu_s | 699 | 998 |

The ring's share fell by 2.4 times, about the square root of the five-fold pair count, and the worst seed then came from a die whose ring ran 42 % fast at the nominal lock point, where d2c alone gave 5.8°. The row would need roughly ten times more instances again, and the device count of every mismatch run of the ring grew by 144 and its cost by 40 %.

## Attempt 2: AC coupling into d2c

Each ring output reaches d2c's pairs through 30 fF, and each pair input is held at the ring's common mode through 1 MΩ (vcm, taken from op and on through 2 MΩ each and held by 100 fF). The DC offset between op and on then never reaches the pairs. The ring is the design's.

| Figure, tt | design | attempt 2 |
|---|---|---|
| error_deg (worst seed) | 17.68° | 7.34° (seed 117) |
| one sigma, mean | 7.25°, −0.67° | 2.97°, +1.12° |
| ring's share at op and on, one sigma | 6.81° | 6.81° |
| d2c's share, one sigma | 2.01° | 5.96°, nearly opposite to the ring's on every seed |
| cpu_s | 699 | 774 |

The coupling cancels most of the ring's offset, so the share booked to d2c now carries the ring's share with the opposite sign. What is left, about 3° one sigma, is d2c's own offset and the asymmetry of the ring's waveforms. The bench runs each seed for only 2.3 ns from the operating point, while the coupling settles in about 150 ns, so it relies on the operating point's charge on the coupling capacitors, which holds the static offset of the ring but not any shift of its mean once it oscillates.

## Attempt 3: both together

The ring of attempt 1 with the coupled d2c of attempt 2.

| Figure, tt | design | attempt 3 |
|---|---|---|
| error_deg (worst seed) | 17.68° | 8.45° |
| one sigma, mean | 7.25°, −0.67° | 2.91°, +0.41° |
| ring's share at op and on, one sigma | 6.81° | 2.84° |
| d2c's share, one sigma | 2.01° | 2.50° |
| cpu_s | 699 | 876 |

With the ring's offset removed by the coupling, a quieter ring no longer helps: the spread stays near 2.9° one sigma, so about 7° for the worst of 20 seeds. What remains is d2c's own input offset and mirror offset, 24 and 12 instances a side, and any asymmetry of the ring's waveforms that the coupling does not remove. The row needs the spacing to stop following ck's duty, or a duty corrector on ck whose amplifier averages its offset over many instances. That is a new block, and it is left for the design of the clock path.
