.subckt cp up upb dn dnb vctrl vc1 icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd vss
* amplifier bias
Rbias vdd nb {100k*rscale} $ about 4 uA for the amplifier tails
Nnb1 nb nb vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode for about 4 uA
Nnb2 pb nb vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ copies 4 uA into the pmos diode
Npb1 pb pb vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ diode for the pmos tails

* reference amplifier
Nrt ft pb vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 uA tail
Nra fa vr ft vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ pmos pair works at 0.25 V input
Nrb vbu vref ft vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ pmos pair works at 0.25 V input
Nrc fa fa vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nrd vbu fa vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Cref vbu vdd {200f*cscale} $ dominant pole of the reference loop

* reference current vref over rref
Nref1 vr vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, two make 2 units
Nref2 vr vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, two make 2 units
Rref vr vss {27.9k*rscale} $ code 5 gives 33 uA at tt

* current dac, units of vref over 2 rref
Nuf1 lf vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, fixed 2 units
Nuf2 lf vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, fixed 2 units
Nu01 l0 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 0
Nu11 l1 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 1
Nu12 l1 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 1
Nu21 l2 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 2
Nu22 l2 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 2
Nu23 l2 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 2
Nu24 l2 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 2
Nu31 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nu32 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nu33 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nu34 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nu35 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nu36 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nu37 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nu38 l3 vbu vdd vdd pmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ unit cell, bit 3
Nsf dsum vdd lf vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ always on, same drop per unit as the bits
Ns0 dsum icp0 l0 vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin per unit
Ns1 dsum icp1 l1 vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one fin per unit
Ns2 dsum icp2 l2 vss nmos_slvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ one fin per unit
Ns3 dsum icp3 l3 vss nmos_slvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ one fin per unit
Nen vbn vdd dsum vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ gate at vdd, kept for the drop the dac was sized with

* dn bias diode
Nnd1 vbn vbn vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins in all, 1 to 1 with the dn source
Nnd2 vbn vbn vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins in all, 1 to 1 with the dn source
Nnd3 vbn vbn vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins in all, 1 to 1 with the dn source
Nnd4 vbn vbn vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins in all, 1 to 1 with the dn source

* up and dn sources
Nup1 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Nup2 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Nup3 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Nup4 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Nup5 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Nup6 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Nup7 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Nup8 sp vbpg vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 24 fins keep 100 uA within 0.15 V
Ndn1 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V
Ndn2 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V
Ndn3 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V
Ndn4 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V
Ndn5 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V
Ndn6 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V
Ndn7 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V
Ndn8 sn vbng vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one of eight cells, 16 fins keep 100 uA within 0.15 V

* source gate switches
* only the output source gates follow run. the dac, replica and amplifiers stay biased while the pump
* is off, because restarting them on enable starved the up source for tens of ns and pulled vctrl down.
Ngpn vbpg run vbp vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins, so the up gates still see cvbp through switching
Ngpp vbpg runb vbp vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins, so the up gates still see cvbp through switching
Nvbp vbpg run vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ holds the up sources off
Ngnn vbng run vbn vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins, so the dn gates still see the diode through switching
Ngnp vbng runb vbn vdd pmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ 16 fins, so the dn gates still see the diode through switching
Noff vbng runb vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ holds the dn sources off

* steering switches
Nupon vctrl upb sp vdd pmos_slvt l=21n nfin=12 delvtrand={vtmm*agauss(0,1,1)} $ drop under 20 mV at 100 uA
Nupoff idle up sp vdd pmos_slvt l=21n nfin=12 delvtrand={vtmm*agauss(0,1,1)} $ same as the on switch
Ndnon vctrl dn sn vss nmos_slvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ drop under 20 mV at 100 uA
Ndnoff idle dnb sn vss nmos_slvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ same as the on switch

* replica of the pump
Nrp1 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrp2 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrp3 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrp4 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrp5 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrp6 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrp7 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrp8 rp vbp vdd vdd pmos_lvt l=42n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the up source
Nrps rx vss rp vdd pmos_slvt l=21n nfin=12 delvtrand={vtmm*agauss(0,1,1)} $ same as an on switch
Nrns rx vdd rn vss nmos_slvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ same as an on switch
Nrn1 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source
Nrn2 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source
Nrn3 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source
Nrn4 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source
Nrn5 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source
Nrn6 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source
Nrn7 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source
Nrn8 rn vbn vss vss nmos_slvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same cell as the dn source

* replica amplifier, sets vbp so that rx sits at vctrl
* each pair drives vbp through mirrors on both sides, so vbp can reach either rail. a pair's own
* drain stops near its tail, which left vbp 35 mV short at the top of the window at ss.
Nat1 at1 nb vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 uA tail
Nan1 aa rx at1 vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt pair covers the top of the window
Nan2 ac vctrl at1 vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt pair covers the top of the window
Nal1 aa aa vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nal2 vbp aa vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nac1 ac ac vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nac2 ad ac vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nad1 ad ad vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ turns the pull-down current around
Nad2 vbp ad vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ pulls vbp down to the rail, below the tail
Nat2 at2 pb vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 uA tail
Nap1 ab rx at2 vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt pair covers the bottom of the window
Nap2 ae vctrl at2 vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt pair covers the bottom of the window
Nam1 ab ab vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nam2 vbp ab vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nae1 ae ae vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nae2 af ae vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Naf1 af af vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ turns the pull-up current around
Naf2 vbp af vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ pulls vbp up to the rail, above the tail
Cvbp vbp vdd {1p*cscale} $ dominant pole of the replica loop, holds vbp through switching

* unity-gain amplifier for the idle node
Nbt1 bt1 nb vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 uA tail
Nbn1 ba vctrl bt1 vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt keeps the output range low at the top of the window
Nbn2 idle idle bt1 vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt keeps the output range low at the top of the window
Nbl1 ba ba vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nbl2 idle ba vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nbt2 bt2 pb vdd vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 4 uA tail
Nbp1 bb vctrl bt2 vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt keeps the output range high at the bottom of the window
Nbp2 idle idle bt2 vdd pmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ lvt keeps the output range high at the bottom of the window
Nbm1 bb bb vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Nbm2 idle bb vss vss nmos_lvt l=42n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ mirror load
Cidle idle vss {200f*cscale} $ holds idle through one-sided pulses

* enable and preset decode
Nip1 preb pre vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin1 preb pre vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip2 runb pump_en vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip3 runb preb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin2 runb pump_en runx vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin3 runx preb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip4 run runb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin4 run runb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip5 s0b pre_sel0 vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin5 s0b pre_sel0 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip6 s1b pre_sel1 vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin6 s1b pre_sel1 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip7 sel0x preb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip8 sel0y pre_sel1 sel0x vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip9 sel0 pre_sel0 sel0y vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin7 sel0 preb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin8 sel0 pre_sel1 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin9 sel0 pre_sel0 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip10 sel1x preb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip11 sel1y pre_sel1 sel1x vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip12 sel1 s0b sel1y vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin10 sel1 preb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin11 sel1 pre_sel1 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin12 sel1 s0b vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip13 sel2x preb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip14 sel2 s1b sel2x vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin13 sel2 preb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin14 sel2 s1b vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip15 sel0b sel0 vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin15 sel0b sel0 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip16 sel1b sel1 vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin16 sel1b sel1 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nip17 sel2b sel2 vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nin17 sel2b sel2 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic

* preset ladder
Rlad3 vdd tap2 {250*rscale} $ tap2 at 0.714 vdd, about 220 ohm seen from each tap so c1 presets in a few hundred ns
Rlad2 tap2 tap1 {187.5*rscale} $ tap1 at 0.5 vdd
Rlad1 tap1 tap0 {187.5*rscale} $ tap0 at 0.286 vdd
Rlad0 tap0 lfoot {210*rscale} $ 250 less the foot switch
Nfoot lfoot pre vss vss nmos_slvt l=21n nfin=128 delvtrand={vtmm*agauss(0,1,1)} $ about 40 ohm, taken out of rlad0

* preset switches straight onto c1, so that r2 is not in the charging path and vctrl follows through it
Nt0n pnode sel0 tap0 vss nmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ well under the ladder's own 220 ohm
Nt0p pnode sel0b tap0 vdd pmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ well under the ladder's own 220 ohm
Nt1n pnode sel1 tap1 vss nmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ well under the ladder's own 220 ohm
Nt1p pnode sel1b tap1 vdd pmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ well under the ladder's own 220 ohm
Nt2n pnode sel2 tap2 vss nmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ well under the ladder's own 220 ohm
Nt2p pnode sel2b tap2 vdd pmos_slvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ well under the ladder's own 220 ohm
Ntmn vc1 pre pnode vss nmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ lvt, because slvt leaks into idle at the window ends at ss
Ntmp vc1 preb pnode vdd pmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ lvt, because slvt leaks into idle at the window ends at ss
* while off, pnode sits at idle, so the gate on vc1 sees almost no voltage and cannot leak into the filter
Ntgn idle preb pnode vss nmos_slvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ outweighs the leakage of the three tap gates
Ntgp idle pre pnode vdd pmos_slvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ outweighs the leakage of the three tap gates

* wire load
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_ft ft vss {cwire}
Cw_fa fa vss {cwire}
Cw_vbu vbu vss {cwire}
Cw_vr vr vss {cwire}
Cw_lf lf vss {cwire}
Cw_l0 l0 vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_dsum dsum vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbpg vbpg vss {cwire}
Cw_vbng vbng vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_idle idle vss {cwire}
Cw_rp rp vss {cwire}
Cw_rx rx vss {cwire}
Cw_rn rn vss {cwire}
Cw_at1 at1 vss {cwire}
Cw_at2 at2 vss {cwire}
Cw_aa aa vss {cwire}
Cw_ab ab vss {cwire}
Cw_ac ac vss {cwire}
Cw_ad ad vss {cwire}
Cw_ae ae vss {cwire}
Cw_af af vss {cwire}
Cw_bt1 bt1 vss {cwire}
Cw_bt2 bt2 vss {cwire}
Cw_ba ba vss {cwire}
Cw_bb bb vss {cwire}
Cw_preb preb vss {cwire}
Cw_runb runb vss {cwire}
Cw_runx runx vss {cwire}
Cw_run run vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel0x sel0x vss {cwire}
Cw_sel0y sel0y vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel1x sel1x vss {cwire}
Cw_sel1y sel1y vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_sel2x sel2x vss {cwire}
Cw_sel0b sel0b vss {cwire}
Cw_sel1b sel1b vss {cwire}
Cw_sel2b sel2b vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_lfoot lfoot vss {cwire}
Cw_pnode pnode vss {cwire}
.ends
