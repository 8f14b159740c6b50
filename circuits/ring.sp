.subckt ring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd vss

* segment gate decode
* each gate has its pull-down network returned to vbp, so segment k sees vbp for band >= k and vdd below it
Ng1n0 g1 band0 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng1n1 g1 band1 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng1n2 g1 band2 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng1p0 g1 band0 g1a vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng1p1 g1a band1 g1b vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng1p2 g1b band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng2n0 g2 band1 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng2n1 g2 band2 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng2p0 g2 band1 g2a vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng2p1 g2a band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3n0 g3 band0 g3a vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng3n1 g3a band1 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng3n2 g3 band2 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng3p0 g3 band2 g3b vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3p1 g3b band0 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng3p2 g3b band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng4n0 g4 band2 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng4p0 g4 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5n0 g5 band2 g5a vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng5n1 g5a band0 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng5n2 g5a band1 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng5p0 g5 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5p1 g5 band0 g5b vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng5p2 g5b band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng6n0 g6 band2 g6a vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng6n1 g6a band1 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng6p0 g6 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng6p1 g6 band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7n0 g7 band2 g7a vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng7n1 g7a band1 g7b vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng7n2 g7b band0 vbp vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ passes vbp to a tail gate, wide and slvt so its channel noise stays off the gate
Ng7p0 g7 band2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7p1 g7 band1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node
Ng7p2 g7 band0 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, static node

* stage 1, inputs swapped
Ns1t0_1 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t0_2 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t0_3 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t0_4 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t0_5 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t0_6 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t0_7 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t0_8 t1 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns1t1 t1 g1 vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Ns1t2 t1 g2 vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Ns1t3 t1 g3 vdd vdd pmos_slvt l=42n nfin=96 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Ns1t4 t1 g4 vdd vdd pmos_slvt l=42n nfin=96 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Ns1t5 t1 g5 vdd vdd pmos_slvt l=42n nfin=120 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Ns1t6 t1 g6 vdd vdd pmos_slvt l=42n nfin=120 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Ns1t7 t1 g7 vdd vdd pmos_slvt l=42n nfin=144 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Ns1ap0 x1n on t1 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1ap1 x1n on t1 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1ad1 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ad2 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ad3 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ad4 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ad5 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ad6 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ad7 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ad8 x1n x1n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1ab1 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1ab2 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1ab3 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1ab4 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1ab5 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1ab6 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1ab7 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1ab8 x1n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bp0 x1p op t1 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1bp1 x1p op t1 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns1bd1 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bd2 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bd3 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bd4 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bd5 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bd6 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bd7 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bd8 x1p x1p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns1bb1 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bb2 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bb3 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bb4 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bb5 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bb6 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bb7 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns1bb8 x1p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies

* stage 2
Ns2t0_1 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t0_2 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t0_3 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t0_4 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t0_5 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t0_6 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t0_7 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t0_8 t2 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns2t1 t2 g1 vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Ns2t2 t2 g2 vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Ns2t3 t2 g3 vdd vdd pmos_slvt l=42n nfin=96 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Ns2t4 t2 g4 vdd vdd pmos_slvt l=42n nfin=96 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Ns2t5 t2 g5 vdd vdd pmos_slvt l=42n nfin=120 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Ns2t6 t2 g6 vdd vdd pmos_slvt l=42n nfin=120 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Ns2t7 t2 g7 vdd vdd pmos_slvt l=42n nfin=144 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Ns2ap0 x2n x1p t2 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2ap1 x2n x1p t2 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2ad1 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ad2 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ad3 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ad4 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ad5 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ad6 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ad7 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ad8 x2n x2n vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2ab1 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2ab2 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2ab3 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2ab4 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2ab5 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2ab6 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2ab7 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2ab8 x2n vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bp0 x2p x1n t2 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2bp1 x2p x1n t2 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns2bd1 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bd2 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bd3 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bd4 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bd5 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bd6 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bd7 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bd8 x2p x2p vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns2bb1 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bb2 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bb3 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bb4 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bb5 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bb6 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bb7 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns2bb8 x2p vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies

* stage 3
Ns3t0_1 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t0_2 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t0_3 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t0_4 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t0_5 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t0_6 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t0_7 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t0_8 t3 vbp vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 24 fins in 8 copies, always on, three times the first cut for a third of its phase noise
Ns3t1 t3 g1 vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Ns3t2 t3 g2 vdd vdd pmos_slvt l=42n nfin=72 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Ns3t3 t3 g3 vdd vdd pmos_slvt l=42n nfin=96 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Ns3t4 t3 g4 vdd vdd pmos_slvt l=42n nfin=96 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Ns3t5 t3 g5 vdd vdd pmos_slvt l=42n nfin=120 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Ns3t6 t3 g6 vdd vdd pmos_slvt l=42n nfin=120 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Ns3t7 t3 g7 vdd vdd pmos_slvt l=42n nfin=144 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Ns3ap0 on x2p t3 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3ap1 on x2p t3 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3ad1 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ad2 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ad3 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ad4 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ad5 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ad6 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ad7 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ad8 on on vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3ab1 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3ab2 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3ab3 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3ab4 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3ab5 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3ab6 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3ab7 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3ab8 on vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bp0 op x2n t3 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3bp1 op x2n t3 vdd pmos_slvt l=42n nfin=5250 delvtrand={vtmm*agauss(0,1,1)} $ pair, weak inversion for a stage gain near 3
Ns3bd1 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bd2 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bd3 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bd4 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bd5 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bd6 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bd7 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bd8 op op vss vss nmos_lvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ diode load, lvt so vbl sets the swing, 8 copies
Ns3bb1 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bb2 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bb3 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bb4 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bb5 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bb6 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bb7 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies
Ns3bb8 op vbl vss vss nmos_slvt l=21n nfin=54 delvtrand={vtmm*agauss(0,1,1)} $ load on the held bias vbl, equal to the diode, 8 copies

* swing replica at quarter scale
Nrt0_1 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_2 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_3 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_4 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_5 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_6 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_7 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_8 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_9 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_10 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_11 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_12 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_13 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_14 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_15 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt0_16 vtd vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Nrt1 vtd g1 vdd vdd pmos_slvt l=42n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Nrt2 vtd g2 vdd vdd pmos_slvt l=42n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ segment 2, 3 legs
Nrt3 vtd g3 vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ segment 3, 4 legs
Nrt4 vtd g4 vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ segment 4, 4 legs
Nrt5 vtd g5 vdd vdd pmos_slvt l=42n nfin=10 delvtrand={vtmm*agauss(0,1,1)} $ segment 5, 5 legs
Nrt6 vtd g6 vdd vdd pmos_slvt l=42n nfin=10 delvtrand={vtmm*agauss(0,1,1)} $ segment 6, 5 legs
Nrt7 vtd g7 vdd vdd pmos_slvt l=42n nfin=12 delvtrand={vtmm*agauss(0,1,1)} $ segment 7, 6 legs
Nrp0 vrep vss vtd vdd pmos_slvt l=42n nfin=875 delvtrand={vtmm*agauss(0,1,1)} $ pair (twelfth), held on, weak inversion for a stage gain near 3
Nrd1 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd2 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd3 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd4 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd5 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd6 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd7 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd8 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd9 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd10 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd11 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd12 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd13 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd14 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd15 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd16 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd17 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrd18 vrep vrep vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode load (twelfth), lvt so vbn sets the swing, 18 copies
Nrb1 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb2 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb3 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb4 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb5 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb6 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb7 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb8 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb9 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb10 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb11 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb12 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb13 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb14 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb15 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb16 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb17 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies
Nrb18 vrep vbn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ vbn load (twelfth), equal to the diode, 18 copies

* swing target
* a copy of the replica tail into a wider diode, so the replica diode carries a fixed share of the tail current at the target in every band and corner
Ntg0_1 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_2 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_3 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_4 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_5 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_6 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_7 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_8 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_9 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_10 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_11 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_12 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_13 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_14 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_15 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg0_16 ntg vbp vdd vdd pmos_slvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 24 legs of 2 fins (twelfth) in 16 copies, always on
Ntg1 ntg g1 vdd vdd pmos_slvt l=42n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ segment 1, 3 legs
Ntg2 ntg g2 vdd vdd pmos_slvt l=42n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ segment 2
Ntg3 ntg g3 vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ segment 3
Ntg4 ntg g4 vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ segment 4
Ntg5 ntg g5 vdd vdd pmos_slvt l=42n nfin=10 delvtrand={vtmm*agauss(0,1,1)} $ segment 5
Ntg6 ntg g6 vdd vdd pmos_slvt l=42n nfin=10 delvtrand={vtmm*agauss(0,1,1)} $ segment 6
Ntg7 ntg g7 vdd vdd pmos_slvt l=42n nfin=12 delvtrand={vtmm*agauss(0,1,1)} $ segment 7
Ntgp vtg vss ntg vdd pmos_slvt l=42n nfin=875 delvtrand={vtmm*agauss(0,1,1)} $ held on, so the copy sees the replica tail's drain voltage
Ntd1 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd2 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd3 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd4 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd5 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd6 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd7 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd8 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd9 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd10 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd11 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd12 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd13 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd14 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd15 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd16 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd17 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd18 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd19 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd20 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd21 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd22 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd23 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd24 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd25 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target
Ntd26 vtg vtg vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 26 copies of the replica diode unit, so the replica diode carries 18/26 at the target

* wire load
Cw_ntg ntg vss {cwire}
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
