.subckt lpf vctrl vss
* loop filter
R2 vctrl mid {3k*rscale} $ zero at 0.33 MHz with c1
C1 mid vss {160p*cscale} $ integrating capacitor, r2 c1 is 480 ns at tt
C3 vctrl vss {4p*cscale} $ pole at 13.6 MHz with r2

* wire load
Cw_mid mid vss {cwire}
.ends
