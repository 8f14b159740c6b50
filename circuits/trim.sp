.subckt trim in code0 code1 code2 code3 code4 code5 out vdd vss
* input inverter
Nip a in vdd vdd pmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ drives the first stage and the rate switches
Nin a in vss vss nmos_lvt l=21n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ drives the first stage and the rate switches
* rate bias
Nrcp rc a vdd vdd pmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ fills the rate capacitor to the rail
Nrcn rc a graw vss nmos_slvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ empties the rate capacitor fully at low gate drive
Cr_rate rc vss {16f*cscale}
Nrd graw graw vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ rate current reference
Cr_raw graw vss {60f*cscale}
Rr_filt graw gn {20k*rscale}
Cr_filt gn vss {50f*cscale}
Nrm gp gn vss vss nmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ copies the rate current
Nrp gp gp vdd vdd pmos_slvt l=42n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ gate for both stage sources
Cr_gp gp vdd {40f*cscale}
* fixed stage
Nf_src mf gp vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ pull-up current sets the step, long for output resistance
Nf_sw x a mf vdd pmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ low drop in series with the source
Nf_pd x a vss vss nmos_lvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ fast fall so the load acts on the rise
Nf_keep x b vdd vdd pmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ lifts the node to the rail after the slicer trips
* bank copy at code 32, each merged node carries the wire load of its sixteen units
Cf_on x son {16f*cscale}
Nf_on son vdd vss vss nmos_lvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ sixteen on units merged
Cf_off x soff {15.5f*cscale}
Nf_off soff vss vss vss nmos_lvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ sixteen off units merged
Cw_son son vss {16*cwire}
Cw_soff soff vss {16*cwire}
* first slicer
Ns1p b x vdd vdd pmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ squares the slow edge
Ns1n b x vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ squares the slow edge
* trimmed stage driver
Ndp c b vdd vdd pmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ same drive as the input inverter
Ndn c b vss vss nmos_lvt l=21n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ same drive as the input inverter
* trimmed stage
Nt_src mt gp vdd vdd pmos_slvt l=42n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ pull-up current sets the step, long for output resistance
Nt_sw y c mt vdd pmos_lvt l=21n nfin=32 delvtrand={vtmm*agauss(0,1,1)} $ low drop in series with the source
Nt_pd y c vss vss nmos_lvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ fast fall so the load acts on the rise
Nt_keep y out vdd vdd pmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ lifts the node to the rail after the slicer trips
* trim bank, bit k stands for 2^(k-1) units of 1 fF merged on one node with their wire loads
Cb0 y s0 {0.5f*cscale}
Nsw0 s0 code0 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ half unit on one fin
Cw_s0 s0 vss {cwire}
Cb1 y s1 {1f*cscale}
Nsw1 s1 code1 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ one fin a unit, same time constant in every bit
Cw_s1 s1 vss {cwire}
Cb2 y s2 {2f*cscale}
Nsw2 s2 code2 vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ one fin a unit, same time constant in every bit
Cw_s2 s2 vss {2*cwire}
Cb3 y s3 {4f*cscale}
Nsw3 s3 code3 vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ one fin a unit, same time constant in every bit
Cw_s3 s3 vss {4*cwire}
Cb4 y s4 {8f*cscale}
Nsw4 s4 code4 vss vss nmos_lvt l=21n nfin=8 delvtrand={vtmm*agauss(0,1,1)} $ one fin a unit, same time constant in every bit
Cw_s4 s4 vss {8*cwire}
Cb5 y s5 {16f*cscale}
Nsw5 s5 code5 vss vss nmos_lvt l=21n nfin=16 delvtrand={vtmm*agauss(0,1,1)} $ one fin a unit, same time constant in every bit
Cw_s5 s5 vss {16*cwire}
* output slicer
Ns2p out y vdd vdd pmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ drives the output buffer
Ns2n out y vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ drives the output buffer
* wire loads
Cw_a a vss {cwire}
Cw_rc rc vss {cwire}
Cw_graw graw vss {cwire}
Cw_gn gn vss {cwire}
Cw_gp gp vss {cwire}
Cw_mf mf vss {cwire}
Cw_x x vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_mt mt vss {cwire}
Cw_y y vss {cwire}
.ends
