.subckt lpf vctrl vc1 vss
* loop filter
R2 vctrl vc1 {1k*rscale} $ zero at 0.66 MHz with c1, low so that its noise on the fast ring gain stays small
C1 vc1 vss {240p*cscale} $ integrating capacitor, r2 c1 is 240 ns at tt, large enough to hold peaking near 1 dB
C3 vctrl vss {4p*cscale} $ pole at 40 MHz with r2

* wire load
Cw_vc1 vc1 vss {cwire}
.ends
