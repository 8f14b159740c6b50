.subckt vi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd vss

* reference current and vref
* every device that sets the current or vref is repeated, because the offset of one instance does not shrink with its fins
Nrp1_1 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp1_2 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp1_3 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp1_4 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp1_5 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp1_6 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp1_7 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp1_8 nfix nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 8 one-fin copies
Nrp2_1 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrp2_2 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrp2_3 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrp2_4 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrp2_5 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrp2_6 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrp2_7 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrp2_8 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive, 8 one-fin copies
Nrc2 nrb vref nrd2 vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ holds nrd2 near nfix, so both mirror drains move together with vdd
Nrn1_1 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_2 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_3 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_4 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_5 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_6 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_7 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_8 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_9 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn1_10 vref vref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA, 10 one-fin copies
Nrn2_1 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_2 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_3 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_4 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_5 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_6 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_7 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_8 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_9 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Nrn2_10 nrb vref nrs vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1 for about 90 mV on rrb
Rrb nrs vss {4.6k*rscale}
Rrx nfix vref {10k*rscale}

* start-up
Nsp1 nsu vss nsa vdd pmos_rvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ weak pull-up, a few uA
Nsp2 nsa vss vdd vdd pmos_rvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ weak pull-up, a few uA
Nsn1 nsu vref vss vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ trips at 0.13 to 0.20 V on vref, so it releases fully at -40 C
Nsn2 nrb nsu vss vss nmos_rvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ pulls the mirror on while vref is low, rvt so it is off once released

* enable and fast-settle inverters
Nep enb en vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only
Nen enb en vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only
Nfp fastb bias_fast vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only
Nfn fastb bias_fast vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only

* fixed current
Rlp nfix nfg {32meg*rscale} $ 16 us with clp, below 10 kHz, so its own noise on I_fix stays small
Clp nfg vss {0.5p*cscale} $ small, so nfix charges it through the shorted rlp within the bias settle
Nfx1 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx2 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx3 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx4 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx5 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx6 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx7 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx8 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx9 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx10 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx11 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx12 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx13 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx14 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx15 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Nfx16 nref nfg nfxs vss nmos_slvt l=42n nfin=140 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, at about a third of the density of nrn1 since rfx was raised
Rfx nfxs vss {120*rscale} $ I_fix low enough for band 0 to reach 4 GHz at ff on every die, and about 60 % of tuning in every band

* filter precharge
* bias_fast shorts rlp, so clp charges from nfix itself and holds no offset when it opens
Nqn nfix bias_fast nfg vss nmos_slvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ wide enough that nfix settles clp within about 6 ns, its charge on release moves nfg under 1 mV
Nqp nfix fastb nfg vdd pmos_slvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ wide enough that nfix settles clp within about 6 ns, its charge on release moves nfg under 1 mV

* control follower
Nvi nref vctrl nvis vss nmos_slvt l=21n nfin=384 delvtrand={vtmm*agauss(0,1,1)} $ 0.3 V gate drop at the top of the window
Rvi nvis vss {112.5*rscale}

* reference tail, 32 legs
Nrt1 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt2 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt3 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt4 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt5 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt6 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt7 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt8 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt9 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt10 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt11 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt12 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt13 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt14 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt15 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter
Nrt16 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 16 copies, four times the first cut so the noise of the reference current is a quarter

* current loop amplifier
Nctp nctg en vref vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ passes the tail bias while enabled
Nctd nctg enb vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ grounds the tail bias while disabled
Ncs ncs nctg vss vss nmos_slvt l=42n nfin=160 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrn1, 320 uA tail, four times the first cut so its noise on vbp is a quarter
Nc1_1 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc1_2 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc1_3 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc1_4 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc1_5 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc1_6 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc1_7 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc1_8 ncm nref ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_1 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_2 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_3 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_4 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_5 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_6 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_7 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2_8 vbp vtd ncs vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc3_1 ncm ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nc3_2 ncm ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nc3_3 ncm ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nc3_4 ncm ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nc4_1 vbp ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nc4_2 vbp ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nc4_3 vbp ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nc4_4 vbp ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA
Nco vbp en vdd vdd pmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ turns every tail off while disabled
* the series resistor puts a zero near crossover, without it the damping is 0.66 at ss
Cbp vbp nzbp {16p*cscale}
Rzbp nzbp vdd {75*rscale}

* tail start-up
* the supply ramp lifts vbp through its decap and the amplifier's nmos pair is dead with both inputs near 0 V, so pull vbp down until the reference tail conducts
Nbu1 nbt enb vdd vdd pmos_rvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ weak pull-up, a few uA, off while disabled
Nbu2 nbs vss nbt vdd pmos_rvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ weak pull-up, a few uA
Nbdn nbs nref vss vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ trips at 0.13 to 0.20 V on nref, well below its 0.25 V level
Nbkick vbp nbs vss vss nmos_rvt l=21n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ about 2 mA for the larger cbp, rvt so the released detector leaves it fully off
Nboff nbs enb vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, holds the kick off while disabled

* swing loop amplifier
Nstp nstg enb nrb vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ passes the tail bias while enabled
Nstd nstg en vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lifts the tail bias while disabled
Nss nss nstg vdd vdd pmos_slvt l=42n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ 16 times nrp2, 320 uA tail, so the loop settles within a few ns with the diode share
Nssb nss nstg nssw vdd pmos_slvt l=42n nfin=1920 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times nss more while the bias settles, so the swing loop settles cbl within the settle
Nssw nssw fastb vdd vdd pmos_lvt l=21n nfin=256 delvtrand={vtmm*agauss(0,1,1)} $ on only while bias_fast is high
Ns1_1 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_2 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_3 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_4 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_5 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_6 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_7 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_8 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_9 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_10 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_11 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_12 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_13 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_14 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_15 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns1_16 nsm vrep nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_1 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_2 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_3 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_4 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_5 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_6 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_7 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_8 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_9 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_10 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_11 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_12 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_13 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_14 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_15 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns2_16 vbn vtg nss vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom, 16 copies
Ns3_1 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_2 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_3 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_4 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_5 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_6 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_7 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_8 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_9 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_10 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_11 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_12 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_13 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_14 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_15 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3_16 nsm nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_1 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_2 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_3 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_4 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_5 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_6 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_7 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_8 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_9 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_10 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_11 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_12 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_13 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_14 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_15 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns4_16 vbn nsm vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 160 uA, 16 copies at the density of the first cut, whose drain voltages set the swing loop's offset
Ns3b_1 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_2 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_3 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_4 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_5 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_6 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_7 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_8 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_9 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_10 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_11 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_12 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_13 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_14 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_15 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns3b_16 nsm nsm nsb3 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_1 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_2 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_3 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_4 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_5 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_6 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_7 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_8 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_9 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_10 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_11 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_12 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_13 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_14 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_15 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Ns4b_16 vbn nsm nsb4 vss nmos_slvt l=42n nfin=60 delvtrand={vtmm*agauss(0,1,1)} $ fifteen times the mirror in 16 copies while the bias settles, so the boosted amplifier stays balanced
Nsb3 nsb3 bias_fast vss vss nmos_lvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ on only while bias_fast is high
Nsb4 nsb4 bias_fast vss vss nmos_lvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ on only while bias_fast is high
Nso vbn enb vss vss nmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ holds vbn low while disabled
* same zero for the swing loop
Cbn vbn nzbn {2p*cscale}
Rzbn nzbn vss {900*rscale}

* load bias hold
* the ring's frequency moves about 120 GHz/V with its load bias, so the swing loop's own noise is kept
* off the loads by a 16 us filter, far below the pll bandwidth. the gate shorts it while bias_fast is high
* and for about 300 ns after, so the swing loop settles vbn and cbl without its boost before the hold
* takes over
Rbl vbn vbl {320k*rscale} $ corner near 10 kHz with cbl, so its own noise falls off well below 1 MHz
Cbl vbl vss {50p*cscale} $ large, so the noise of rbl above the corner stays under a picosecond of jitter
Nbln vbn hold_by vbl vss nmos_slvt l=21n nfin=256 delvtrand={vtmm*agauss(0,1,1)} $ under 100 ohm, so cbl follows vbn within a few ns while the bias settles
Nblp vbn hold_byb vbl vdd pmos_slvt l=21n nfin=256 delvtrand={vtmm*agauss(0,1,1)} $ under 100 ohm, so cbl follows vbn within a few ns while the bias settles

* hold release delay
Ntdp ntm fastb vdd vdd pmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ charges the delay node at once while bias_fast is high
Rtd ntm vss {860k*rscale} $ about 300 ns with ctd to the inverter's threshold once bias_fast falls
Ctd ntm vss {0.5p*cscale}
Ntip hold_byb ntm vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only
Ntin hold_byb ntm vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only
Ntbp hold_by hold_byb vdd vdd pmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ drives the wide bypass gate
Ntbn hold_by hold_byb vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ drives the wide bypass gate

* wire load
Cw_hold_by hold_by vss {cwire}
Cw_hold_byb hold_byb vss {cwire}
Cw_vbl vbl vss {cwire}
Cw_nssw nssw vss {cwire}
Cw_nsb3 nsb3 vss {cwire}
Cw_nsb4 nsb4 vss {cwire}
Cw_nfix nfix vss {cwire}
Cw_nbs nbs vss {cwire}
Cw_nbt nbt vss {cwire}
Cw_nrb nrb vss {cwire}
Cw_nrd2 nrd2 vss {cwire}
Cw_nrs nrs vss {cwire}
Cw_nsu nsu vss {cwire}
Cw_nsa nsa vss {cwire}
Cw_enb enb vss {cwire}
Cw_fastb fastb vss {cwire}
Cw_nfg nfg vss {cwire}
Cw_nfxs nfxs vss {cwire}
Cw_nvis nvis vss {cwire}
Cw_nref nref vss {cwire}
Cw_nctg nctg vss {cwire}
Cw_ncs ncs vss {cwire}
Cw_ncm ncm vss {cwire}
Cw_nstg nstg vss {cwire}
Cw_nss nss vss {cwire}
Cw_nsm nsm vss {cwire}
Cw_nzbp nzbp vss {cwire}
Cw_nzbn nzbn vss {cwire}
.ends
