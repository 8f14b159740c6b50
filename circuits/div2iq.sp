.subckt div2iq ck ckb i q vdd vss
* the master reads back, a copy of i from the slave side inverter, so i and q see equal outside loads
* master latch on ckb
Np1_m x_m back vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ precharge of x is off the clock path, one device
Nn1_m1 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_m2 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_m3 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_m4 x_m ckb n1_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn2_m1 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_m2 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_m3 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_m4 n1_m back vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Np2_m1 y_m x_m vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Np2_m2 y_m x_m vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Np2_m3 y_m x_m vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Np2_m4 y_m x_m vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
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
Np1_s x_s y_m vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ precharge of x is off the clock path, one device
Nn1_s1 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_s2 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_s3 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn1_s4 x_s ck n1_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ clocked foot, 4 copies for delay matching
Nn2_s1 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_s2 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_s3 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Nn2_s4 n1_s y_m vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data foot, 4 copies for delay matching
Np2_s1 y_s x_s vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Np2_s2 y_s x_s vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Np2_s3 y_s x_s vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
Np2_s4 y_s x_s vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ second stage pull-up, 4 copies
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
* data input dummies
Ndp_m dummy_x dummy vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ gate load of the master data input
Ndn_m dummy_x dummy vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ gate load of the master data input
Ndp_s y_s_x y_s vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ gives y_s the slave data load that y_m carries
Ndn_s y_s_x y_s vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ gives y_s the slave data load that y_m carries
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
.ends
