# Loop bandwidth at ss and -40 °C

At ss with the temperature crossed to -40 °C the ring is fast enough that mode 2 locks in band 7 at 0.3265 V and mode 1 in band 4 at 0.3644 V. The pump table gives band 7 code 9 (43.3 µA) and band 4 code 8 (40.0 µA), and the loop gains rise with the ring's gain at the cold lock points (8.18 and 7.12 GHz/V). The model bench gave the following there (development run of the model at acb7573, schematic blocks fitted at the crossed corner).

| Figure | mode 0 | mode 1 | mode 2 | Limit |
|---|---|---|---|---|
| band, pump code | 2, 5 | 4, 8 | 7, 9 | |
| bandwidth (MHz) | 7.84 | 10.07 | 10.48 | 3 to 10 |
| peaking (dB) | 0.60 | 0.51 | 0.50 | at most 2 |

Random jitter was 2.65 ps, the step agreement 11.4 % and the cold start 4.39 µs, all inside their rows. The bandwidth of modes 1 and 2 is 0.7 % and 4.8 % over its limit.

The pump table holds one code per band for every corner, each set by the fastest corner that uses the band. At tt, ss and ff the model bench fits mode 2 in bands 6, 6 and 3 and mode 1 in bands 3, 4 and 1, so band 7 never carried a measured mode 2 bandwidth (the cold start at ss closes in band 7, on the slower ring of 125 °C). Band 4 carries mode 1 at ss at 125 °C, where the ring's gain is lower. One code lower for band 7 would bring mode 2 here to about 9.3 MHz by the ratio of pump currents (not run). For band 4 it would lower mode 1 at every corner that locks there. The table was not changed, so the crossing stays open in the pending list.
