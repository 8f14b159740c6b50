# d2c duty of ck

With a balanced first inverter (one fin of each type) the duty of ck was 44.9 % at 6 GHz and 43.5 % at 8.3 GHz at tt. The mirror-loaded stage pulls its output down through the mirror quickly, but releases it only as the degenerated diode discharges, so the rising edge of the amplifier output, and with it the rising edge of ck, comes late.

The first inverter now has two NMOS fins against one PMOS fin a copy, which lowers its trip and takes the rising edge earlier. Three NMOS fins overcorrected to 51.9 % once the tail grew to eight fins. Since ck and ckb come from identical converters, the residual duty error does not move the spacing of their rising edges (under 0.02 ps).
