.subckt vi vctrl en bias_fast vrep vtd vbp vbn vref vdd vss

* reference current and vref
Nrp1 nfix nrb vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ mirror of nrp2, 20 uA
Nrp2 nrd2 nrb vdd vdd pmos_slvt l=42n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ 20 uA at about 0.33 V gate drive
Nrc2 nrb vref nrd2 vdd pmos_slvt l=42n nfin=24 delvtrand={vtmm*agauss(0,1,1)} $ holds nrd2 near nfix, so both mirror drains move together with vdd
Nrn1 vref vref vss vss nmos_slvt l=42n nfin=10 delvtrand={vtmm*agauss(0,1,1)} $ sets vref near 0.25 V at 20 uA
Nrn2 nrb vref nrs vss nmos_slvt l=42n nfin=80 delvtrand={vtmm*agauss(0,1,1)} $ 8 times nrn1, the density step sets a ptat drop on rrb
Rrb nrs vss {3.5k*rscale}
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
Rlp nfix nfg {2meg*rscale}
Clp nfg vss {2p*cscale}
Nfx nref nfg nfxs vss nmos_slvt l=42n nfin=560 delvtrand={vtmm*agauss(0,1,1)} $ same density as nrn1, so its gate drop cancels
Rfx nfxs vss {250*rscale} $ I_fix low enough for band 0 to reach 4 GHz at ff, and wide tuning in every band

* filter precharge
* clp charges from a 32 times copy of the nfix divider, because loading nfix itself pulls vref down and stalls the ring until the filter is charged
Nqgn nqg bias_fast nrb vss nmos_slvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ passes the mirror gate during bias settle
Nqgp nqg fastb nrb vdd pmos_slvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ passes the mirror gate during bias settle
Nqu nqg bias_fast vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ turns the copy off afterwards
Nqp nqf nqg vdd vdd pmos_slvt l=42n nfin=256 delvtrand={vtmm*agauss(0,1,1)} $ 32 times nrp1
Rqx nqf nqr {312.5*rscale}
Nqn nqr nqr vss vss nmos_slvt l=42n nfin=320 delvtrand={vtmm*agauss(0,1,1)} $ 32 times nrn1, so nqf tracks nfix
Nqt1 nqf fastb nqm vdd pmos_slvt l=21n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ drives the filter node during bias settle
Nqt2 nqm fastb nfg vdd pmos_slvt l=21n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ drives the filter node during bias settle
* the switch middle is tied to nfix afterwards, so the off switch on nfg has no voltage across it and does not leak at 125 C
Nqh nqm bias_fast nfix vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ holds the switch middle at nfix

* control follower
Nvi nref vctrl nvis vss nmos_slvt l=21n nfin=96 delvtrand={vtmm*agauss(0,1,1)} $ 0.3 V gate drop at the top of the window
Rvi nvis vss {450*rscale}

* reference tail, 32 legs
Nrt0 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 8 legs of the ring tail unit
Nrt1 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 8 legs of the ring tail unit
Nrt2 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 8 legs of the ring tail unit
Nrt3 nref vbp vdd vdd pmos_slvt l=42n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ 8 legs of the ring tail unit

* current loop amplifier
Nctp nctg en vref vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ passes the tail bias while enabled
Nctd nctg enb vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ grounds the tail bias while disabled
Ncs ncs nctg vss vss nmos_slvt l=42n nfin=40 delvtrand={vtmm*agauss(0,1,1)} $ 4 times nrn1, 80 uA tail
Nc1 ncm nref ncs vss nmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc2 vbp vtd ncs vss nmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion for gm
Nc3 ncm ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 40 uA
Nc4 vbp ncm vdd vdd pmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 40 uA
Nco vbp en vdd vdd pmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ turns every tail off while disabled
* the series resistor puts a zero near crossover, without it the damping is 0.66 at ss
Cbp vbp nzbp {4p*cscale}
Rzbp nzbp vdd {300*rscale}

* tail start-up
* the supply ramp lifts vbp through its decap and the amplifier's nmos pair is dead with both inputs near 0 V, so pull vbp down until the reference tail conducts
Nbu1 nbt enb vdd vdd pmos_rvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ weak pull-up, a few uA, off while disabled
Nbu2 nbs vss nbt vdd pmos_rvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ weak pull-up, a few uA
Nbdn nbs nref vss vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ trips at 0.13 to 0.20 V on nref, well below its 0.25 V level
Nbkick vbp nbs vss vss nmos_rvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ about 0.5 mA, rvt so the released detector leaves it fully off
Nboff nbs enb vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only, holds the kick off while disabled

* swing loop amplifier
Nstp nstg enb nrb vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ passes the tail bias while enabled
Nstd nstg en vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lifts the tail bias while disabled
Nss nss nstg vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ 4 times nrp2, 80 uA tail
Ns1 nsm vrep nss vdd pmos_slvt l=21n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom
Ns2 vbn nvf nss vdd pmos_slvt l=21n nfin=64 delvtrand={vtmm*agauss(0,1,1)} $ weak inversion keeps the common source low, so the tail has headroom
Ns3 nsm nsm vss vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 40 uA
Ns4 vbn nsm vss vss nmos_slvt l=42n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ mirror load, 40 uA
Nso vbn enb vss vss nmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ holds vbn low while disabled
* the swing target is vref through a 1 us low-pass, because vref moves with vdd and its fast share was the
* largest part of the ring's supply pushing at ss. bias_fast shorts the filter while the bias settles.
Rvf vref nvf {2meg*rscale}
Cvf nvf vss {0.5p*cscale}
Nvfn vref bias_fast nvf vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only
Nvfp vref fastb nvf vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ logic only
* same zero for the swing loop
Cbn vbn nzbn {2p*cscale}
Rzbn nzbn vss {400*rscale}

* wire load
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
Cw_nqg nqg vss {cwire}
Cw_nqf nqf vss {cwire}
Cw_nqr nqr vss {cwire}
Cw_nqm nqm vss {cwire}
Cw_nfxs nfxs vss {cwire}
Cw_nvis nvis vss {cwire}
Cw_nref nref vss {cwire}
Cw_nctg nctg vss {cwire}
Cw_ncs ncs vss {cwire}
Cw_ncm ncm vss {cwire}
Cw_nstg nstg vss {cwire}
Cw_nss nss vss {cwire}
Cw_nvf nvf vss {cwire}
Cw_nsm nsm vss {cwire}
Cw_nzbp nzbp vss {cwire}
Cw_nzbn nzbn vss {cwire}
.ends
