.subckt d2c ip in ck ckb vdd vss
* tail bias
Nbias bias bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one-fin diode, each tail copies it eight times
Rbias bias vss {20k*rscale} $ about 12 uA, so the degeneration drop does not move with the resistor corner
* ck input pair
Ntail_a1 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_a2 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_a3 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_a4 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_a5 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_a6 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_a7 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_a8 tail_a bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Npp_a1 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a2 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a3 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a4 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a5 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a6 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a7 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a8 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a9 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a10 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a11 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a12 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a13 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a14 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a15 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a16 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a17 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a18 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a19 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a20 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a21 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a22 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a23 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_a24 mirror_a ip tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a1 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a2 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a3 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a4 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a5 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a6 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a7 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a8 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a9 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a10 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a11 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a12 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a13 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a14 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a15 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a16 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a17 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a18 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a19 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a20 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a21 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a22 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a23 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_a24 amp_a in tail_a vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
* ck mirror load
Nmd_a1 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a2 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a3 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a4 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a5 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a6 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a7 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a8 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a9 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a10 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a11 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_a12 mirror_a mirror_a degen_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a1 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a2 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a3 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a4 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a5 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a6 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a7 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a8 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a9 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a10 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a11 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_a12 amp_a mirror_a degen_out_a vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Rmd_a degen_a vss {2k*rscale} $ degeneration halves the mirror share of the offset
Rmo_a degen_out_a vss {2k*rscale} $ degeneration halves the mirror share of the offset
* ck output inverters
Nip1_a1 mid_a amp_a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nip1_a2 mid_a amp_a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nip1_a3 mid_a amp_a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nip1_a4 mid_a amp_a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nin1_a1 mid_a amp_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nin1_a2 mid_a amp_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nin1_a3 mid_a amp_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nin1_a4 mid_a amp_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nip2_a1 ck mid_a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nip2_a2 ck mid_a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nip2_a3 ck mid_a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nip2_a4 ck mid_a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_a1 ck mid_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_a2 ck mid_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_a3 ck mid_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_a4 ck mid_a vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
* ckb input pair
Ntail_b1 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_b2 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_b3 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_b4 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_b5 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_b6 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_b7 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Ntail_b8 tail_b bias vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 8 single-fin copies, tail current sets the slew delay of ck
Npp_b1 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b2 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b3 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b4 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b5 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b6 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b7 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b8 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b9 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b10 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b11 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b12 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b13 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b14 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b15 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b16 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b17 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b18 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b19 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b20 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b21 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b22 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b23 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npp_b24 mirror_b in tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b1 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b2 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b3 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b4 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b5 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b6 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b7 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b8 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b9 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b10 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b11 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b12 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b13 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b14 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b15 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b16 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b17 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b18 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b19 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b20 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b21 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b22 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b23 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
Npm_b24 amp_b ip tail_b vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 24 single-fin copies a side for about 3 mV of offset
* ckb mirror load
Nmd_b1 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b2 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b3 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b4 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b5 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b6 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b7 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b8 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b9 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b10 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b11 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmd_b12 mirror_b mirror_b degen_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b1 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b2 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b3 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b4 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b5 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b6 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b7 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b8 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b9 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b10 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b11 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Nmo_b12 amp_b mirror_b degen_out_b vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ slvt for pair headroom, 12 copies for offset
Rmd_b degen_b vss {2k*rscale} $ degeneration halves the mirror share of the offset
Rmo_b degen_out_b vss {2k*rscale} $ degeneration halves the mirror share of the offset
* ckb output inverters
Nip1_b1 mid_b amp_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nip1_b2 mid_b amp_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nip1_b3 mid_b amp_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nip1_b4 mid_b amp_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin against two, low trip centres the duty of ck
Nin1_b1 mid_b amp_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nin1_b2 mid_b amp_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nin1_b3 mid_b amp_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nin1_b4 mid_b amp_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ two fins, low trip offsets the slow mirror release
Nip2_b1 ckb mid_b vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nip2_b2 ckb mid_b vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nip2_b3 ckb mid_b vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nip2_b4 ckb mid_b vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_b1 ckb mid_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_b2 ckb mid_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_b3 ckb mid_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
Nin2_b4 ckb mid_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 copies of 2 fins drive the latch clock feet
* wire loads
Cw_bias bias vss {cwire}
Cw_tail_a tail_a vss {cwire}
Cw_mirror_a mirror_a vss {cwire}
Cw_amp_a amp_a vss {cwire}
Cw_mid_a mid_a vss {cwire}
Cw_degen_a degen_a vss {cwire}
Cw_degen_out_a degen_out_a vss {cwire}
Cw_tail_b tail_b vss {cwire}
Cw_mirror_b mirror_b vss {cwire}
Cw_amp_b amp_b vss {cwire}
Cw_mid_b mid_b vss {cwire}
Cw_degen_b degen_b vss {cwire}
Cw_degen_out_b degen_out_b vss {cwire}
.ends
