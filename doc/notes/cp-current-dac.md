# Pump current DAC

The pump current is set by `icp3` to `icp0` (binary, `icp0` the least significant bit). A PMOS-input amplifier forces `vref` across Rref (27.9 kΩ·rscale) through two unit PMOS cells, so the reference is vref/Rref and every unit cell carries vref/(2·Rref), 4.48 µA at tt. Two unit cells are always on and bit k adds 2^k cells, so code n gives n + 2 units. The summed current sets the DN bias diode one to one, and the replica loop sets UP equal to DN. Icp therefore scales as vref/R.

| Code | Units | Ideal at tt (µA) | tt (µA) | ss (µA) | ff (µA) |
|---|---|---|---|---|---|
| 0 | 2 | 9.0 | 10.00 | 9.16 | 12.14 |
| 1 | 3 | 13.4 | 14.82 | 13.49 | 18.03 |
| 2 | 4 | 17.9 | 19.57 | 17.74 | 23.85 |
| 3 | 5 | 22.4 | 24.27 | 21.92 | 29.62 |
| 4 | 6 | 26.9 | 28.91 | 26.02 | 35.33 |
| 5 | 7 | 31.4 | 33.49 | 30.04 | 40.99 |
| 6 | 8 | 35.8 | 38.03 | 33.98 | 46.60 |
| 7 | 9 | 40.3 | 42.52 | 37.84 | 52.17 |
| 8 | 10 | 44.8 | 46.95 | 41.60 | 57.69 |
| 9 | 11 | 49.3 | 51.34 | 45.26 | 63.17 |
| 10 | 12 | 53.8 | 55.67 | 48.82 | 68.60 |
| 11 | 13 | 58.2 | 59.95 | 52.25 | 73.99 |
| 12 | 14 | 62.7 | 64.17 | 55.55 | 79.33 |
| 13 | 15 | 67.2 | 68.32 | 58.68 | 84.62 |
| 14 | 16 | 71.7 | 72.42 | 61.63 | 89.87 |
| 15 | 17 | 76.2 | 76.44 | 64.36 | 95.07 |

Values are the mean of UP and DN at `vctrl` = 0.35 V with `vref` = 0.25 V from the pump testbench. Code 5 gives the 33 µA of mode 2 at tt. The measured current runs up to 11 % above the ideal at low codes and meets it at code 15, because the unit cells see a larger drain voltage than the reference cells when the bias diode carries little current.

The first cut used Rref = 26.5 kΩ for exactly 33 µA at code 5 on paper, and gave 35.1 µA at tt for that reason. Rref was raised to 27.9 kΩ, which puts code 5 at 33.5 µA and the range at 10.0 to 76.4 µA at tt.
