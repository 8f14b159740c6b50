.subckt ring vbp vbn band0 band1 band2 op on vrep vtd vdd vss

* segment gate decode
* each gate has its pull-down network returned to vbp, so segment k sees vbp for band >= k and vdd below it
Ng1n0 g1 band0 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng1n1 g1 band1 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng1n2 g1 band2 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng1p0 g1 band0 g1a vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng1p1 g1a band1 g1b vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng1p2 g1b band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng2n0 g2 band1 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng2n1 g2 band2 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng2p0 g2 band1 g2a vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng2p1 g2a band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3n0 g3 band0 g3a vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3n1 g3a band1 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3n2 g3 band2 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3p0 g3 band2 g3b vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3p1 g3b band0 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3p2 g3b band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng4n0 g4 band2 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng4p0 g4 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5n0 g5 band2 g5a vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5n1 g5a band0 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5n2 g5a band1 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5p0 g5 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5p1 g5 band0 g5b vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5p2 g5b band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng6n0 g6 band2 g6a vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng6n1 g6a band1 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng6p0 g6 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng6p1 g6 band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7n0 g7 band2 g7a vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7n1 g7a band1 g7b vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7n2 g7b band0 vbp vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7p0 g7 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7p1 g7 band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7p2 g7 band0 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node

* stage 1, inputs swapped
Ns1t0 t1 vbp vdd vdd pmos_slvt l=42n nfin=192 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 8 fins, always on
Ns1t1 t1 g1 vdd vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Ns1t2 t1 g2 vdd vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Ns1t3 t1 g3 vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Ns1t4 t1 g4 vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Ns1t5 t1 g5 vdd vdd pmos_slvt l=42n nfin=40 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Ns1t6 t1 g6 vdd vdd pmos_slvt l=42n nfin=40 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Ns1t7 t1 g7 vdd vdd pmos_slvt l=42n nfin=48 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Ns1ap0 x1n on t1 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1ap1 x1n on t1 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1ad0 x1n x1n vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns1ab0 x1n vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns1ad1 x1n x1n vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns1ab1 x1n vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns1bp0 x1p op t1 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1bp1 x1p op t1 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1bd0 x1p x1p vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns1bb0 x1p vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns1bd1 x1p x1p vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns1bb1 x1p vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode

* stage 2
Ns2t0 t2 vbp vdd vdd pmos_slvt l=42n nfin=192 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 8 fins, always on
Ns2t1 t2 g1 vdd vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Ns2t2 t2 g2 vdd vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Ns2t3 t2 g3 vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Ns2t4 t2 g4 vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Ns2t5 t2 g5 vdd vdd pmos_slvt l=42n nfin=40 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Ns2t6 t2 g6 vdd vdd pmos_slvt l=42n nfin=40 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Ns2t7 t2 g7 vdd vdd pmos_slvt l=42n nfin=48 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Ns2ap0 x2n x1p t2 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2ap1 x2n x1p t2 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2ad0 x2n x2n vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns2ab0 x2n vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns2ad1 x2n x2n vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns2ab1 x2n vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns2bp0 x2p x1n t2 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2bp1 x2p x1n t2 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2bd0 x2p x2p vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns2bb0 x2p vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns2bd1 x2p x2p vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns2bb1 x2p vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode

* stage 3
Ns3t0 t3 vbp vdd vdd pmos_slvt l=42n nfin=192 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 8 fins, always on
Ns3t1 t3 g1 vdd vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Ns3t2 t3 g2 vdd vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Ns3t3 t3 g3 vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Ns3t4 t3 g4 vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Ns3t5 t3 g5 vdd vdd pmos_slvt l=42n nfin=40 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Ns3t6 t3 g6 vdd vdd pmos_slvt l=42n nfin=40 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Ns3t7 t3 g7 vdd vdd pmos_slvt l=42n nfin=48 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Ns3ap0 on x2p t3 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3ap1 on x2p t3 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3ad0 on on vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns3ab0 on vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns3ad1 on on vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns3ab1 on vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns3bp0 op x2n t3 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3bp1 op x2n t3 vdd pmos_slvt l=42n nfin=3500 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3bd0 op op vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns3bb0 op vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode
Ns3bd1 op op vss vss nmos_lvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbn sets the swing
Ns3bb1 op vbn vss vss nmos_slvt l=21n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ vbn load, equal to the diode

* swing replica at quarter scale
Nrt0 vtd vbp vdd vdd pmos_slvt l=42n nfin=48 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (quarter), always on
Nrt1 vtd g1 vdd vdd pmos_slvt l=42n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Nrt2 vtd g2 vdd vdd pmos_slvt l=42n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Nrt3 vtd g3 vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Nrt4 vtd g4 vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Nrt5 vtd g5 vdd vdd pmos_slvt l=42n nfin=10 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Nrt6 vtd g6 vdd vdd pmos_slvt l=42n nfin=10 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Nrt7 vtd g7 vdd vdd pmos_slvt l=42n nfin=12 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Nrp0 vrep vss vtd vdd pmos_slvt l=42n nfin=1750 delvtrand={vtmm*agauss(0,1,1)} $ pair (quarter), held on, weak inversion for a stage gain near 3
Nrd0 vrep vrep vss vss nmos_lvt l=21n nfin=70 delvtrand={vtmm*agauss(0,1,1)} $ diode load (quarter), held on, lvt so vbn sets the swing
Nrb0 vrep vbn vss vss nmos_slvt l=21n nfin=70 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (quarter), held on, equal to the diode

* wire load
Cw_g1a g1a vss {cwire}
Cw_g1b g1b vss {cwire}
Cw_g2a g2a vss {cwire}
Cw_g3a g3a vss {cwire}
Cw_g3b g3b vss {cwire}
Cw_g5a g5a vss {cwire}
Cw_g5b g5b vss {cwire}
Cw_g6a g6a vss {cwire}
Cw_g7a g7a vss {cwire}
Cw_g7b g7b vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_g6 g6 vss {cwire}
Cw_g7 g7 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_x1p x1p vss {cwire}
Cw_x1n x1n vss {cwire}
Cw_x2p x2p vss {cwire}
Cw_x2n x2n vss {cwire}
.ends
