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

More repeated instances cannot close a gap of about ten times, since offsets fall only as the square root of the count: the pairs would need about a hundred instances a side in every stage, which would also multiply the device count of every mismatch run. The spacing has to stop depending on the duty of ck. Two directions are open: a duty-cycle corrector on ck, whose own amplifier is built from repeated instances and averages ck against ckb, or AC coupling into d2c from one common bias, which removes the ring's DC offset but not d2c's. Neither has been designed or run, so no attempt to meet the row is recorded yet.
