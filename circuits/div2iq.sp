.subckt div2iq ck ckb i q vdd vss
* the master reads back, a copy of i from the slave side inverter, so i and q see equal outside loads
* every pull-up passes only while the other clock is low, so both latches hold while ck and ckb overlap high
* master latch on ckb
Np1_m x_m back hold_x_m vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ precharge of x is off the clock path, one device
Nhp1_m hold_x_m ck vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ open only while ck is low
Nn1_m1 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_m2 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_m3 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_m4 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn2_m1 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_m2 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_m3 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_m4 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Np2_m1 y_m x_m hold_y_m vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_m1 hold_y_m ck vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ck is low
Np2_m2 y_m x_m hold_y_m vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_m2 hold_y_m ck vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ck is low
Np2_m3 y_m x_m hold_y_m vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_m3 hold_y_m ck vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ck is low
Np2_m4 y_m x_m hold_y_m vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_m4 hold_y_m ck vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ck is low
Nn3_m1 y_m ckb n3_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn3_m2 y_m ckb n3_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn3_m3 y_m ckb n3_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn3_m4 y_m ckb n3_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn4_m1 n3_m x_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
Nn4_m2 n3_m x_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
Nn4_m3 n3_m x_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
Nn4_m4 n3_m x_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
* master outputs
Nop_m1 q y_m vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nop_m2 q y_m vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nop_m3 q y_m vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nop_m4 q y_m vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_m1 q y_m vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_m2 q y_m vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_m3 q y_m vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_m4 q y_m vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nsp_m dummy y_m vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ side inverter, equal in both latches
Nsn_m dummy y_m vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ side inverter, equal in both latches
* slave latch on ck
Np1_s x_s y_m hold_x_s vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ precharge of x is off the clock path, one device
Nhp1_s hold_x_s ckb vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ open only while ckb is low
Nn1_s1 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_s2 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_s3 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_s4 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn2_s1 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_s2 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_s3 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_s4 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Np2_s1 y_s x_s hold_y_s vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_s1 hold_y_s ckb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ckb is low
Np2_s2 y_s x_s hold_y_s vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_s2 hold_y_s ckb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ckb is low
Np2_s3 y_s x_s hold_y_s vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_s3 hold_y_s ckb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ckb is low
Np2_s4 y_s x_s hold_y_s vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Nhp2_s4 hold_y_s ckb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ open only while ckb is low
Nn3_s1 y_s ck n3_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn3_s2 y_s ck n3_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn3_s3 y_s ck n3_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn3_s4 y_s ck n3_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage clocked foot, 4 copies
Nn4_s1 n3_s x_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
Nn4_s2 n3_s x_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
Nn4_s3 n3_s x_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
Nn4_s4 n3_s x_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage data foot, 4 copies
* slave outputs
Nop_s1 i y_s vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nop_s2 i y_s vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nop_s3 i y_s vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nop_s4 i y_s vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_s1 i y_s vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_s2 i y_s vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_s3 i y_s vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Non_s4 i y_s vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins for trim and divider loads
Nsp_s back y_s vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ side inverter, equal in both latches
Nsn_s back y_s vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ side inverter, equal in both latches
* data input copies
* each copy is clocked by the phase opposite to its original, so dummy and y_s switch the same
* gate and Miller load that back and y_m see, with equal extra load on ck and ckb
Ndp_m dummy_x dummy hold_dummy_x vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ copy of Np1_m
Ndh_m hold_dummy_x ckb vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nhp1_m, on ckb
Ndc_m1 dummy_x ck dummy_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_m, on ck
Ndc_m2 dummy_x ck dummy_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_m, on ck
Ndc_m3 dummy_x ck dummy_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_m, on ck
Ndc_m4 dummy_x ck dummy_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_m, on ck
Ndd_m1 dummy_n dummy vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_m
Ndd_m2 dummy_n dummy vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_m
Ndd_m3 dummy_n dummy vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_m
Ndd_m4 dummy_n dummy vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_m
Ndp_s y_s_x y_s hold_y_s_x vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ copy of Np1_s
Ndh_s hold_y_s_x ck vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nhp1_s, on ck
Ndc_s1 y_s_x ckb y_s_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_s, on ckb
Ndc_s2 y_s_x ckb y_s_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_s, on ckb
Ndc_s3 y_s_x ckb y_s_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_s, on ckb
Ndc_s4 y_s_x ckb y_s_n vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn1_s, on ckb
Ndd_s1 y_s_n y_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_s
Ndd_s2 y_s_n y_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_s
Ndd_s3 y_s_n y_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_s
Ndd_s4 y_s_n y_s vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ copy of Nn2_s
* wire loads
Cw_x_m x_m vss {cwire}
Cw_n1_m n1_m vss {cwire}
Cw_y_m y_m vss {cwire}
Cw_n3_m n3_m vss {cwire}
Cw_x_s x_s vss {cwire}
Cw_n1_s n1_s vss {cwire}
Cw_y_s y_s vss {cwire}
Cw_n3_s n3_s vss {cwire}
Cw_back back vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_dummy_x dummy_x vss {cwire}
Cw_y_s_x y_s_x vss {cwire}
Cw_dummy_n dummy_n vss {cwire}
Cw_y_s_n y_s_n vss {cwire}
Cw_hold_x_m hold_x_m vss {cwire}
Cw_hold_y_m hold_y_m vss {cwire}
Cw_hold_x_s hold_x_s vss {cwire}
Cw_hold_y_s hold_y_s vss {cwire}
Cw_hold_dummy_x hold_dummy_x vss {cwire}
Cw_hold_y_s_x hold_y_s_x vss {cwire}
.ends
