.subckt pfd ref fb up upb dn dnb pwin vdd vss
* reference flip-flop master
Nnmu1 mu rst vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear
Nnmu2 mu ref mux vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Nnmu3 mux mub vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npmu1 muy rst vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear stack
Npmu2 mu ref muy vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, set when clock low
Npmu3 mu mub muy vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold
Npmu mub mu vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnmu mub mu vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic

* reference flip-flop slave
Nnsu1 qub rstb qubx vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear stack
Nnsu2 qubx ref quby vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, set stack
Nnsu3 quby mu vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, set stack
Nnsu4 qubx qu vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold
Npsu1 qub rstb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear
Npsu2 qubz ref vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npsu3 qubz mu vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npsu4 qub qu qubz vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npqu qu qub vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives reset, sampler and outputs
Nnqu qu qub vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives reset, sampler and outputs

* up and upb drivers
Npu1 u1 qu vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, matches the pass gate path
Nnu1 u1 qu vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, matches the pass gate path
Npup up u1 vdd vdd pmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Nnup up u1 vss vss nmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Nntu u2 vdd qu vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, delay equal to one inverter
Nptu u2 vss qu vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, delay equal to one inverter
Npupb upb u2 vdd vdd pmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Nnupb upb u2 vss vss nmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Npkup upb up vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing
Nnkup upb up vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing
Npkupb up upb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing
Nnkupb up upb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing

* feedback flip-flop master
Nnmd1 md rst vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear
Nnmd2 md fb mdx vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Nnmd3 mdx mdb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npmd1 mdy rst vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear stack
Npmd2 md fb mdy vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, set when clock low
Npmd3 md mdb mdy vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold
Npmd mdb md vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnmd mdb md vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic

* feedback flip-flop slave
Nnsd1 qdb rstb qdbx vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear stack
Nnsd2 qdbx fb qdby vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, set stack
Nnsd3 qdby md vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, set stack
Nnsd4 qdbx qd vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold
Npsd1 qdb rstb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, clear
Npsd2 qdbz fb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npsd3 qdbz md vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npsd4 qdb qd qdbz vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, hold stack
Npqd qd qdb vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives reset, sampler and outputs
Nnqd qd qdb vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives reset, sampler and outputs

* dn and dnb drivers
Npd1 d1 qd vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, matches the pass gate path
Nnd1 d1 qd vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, matches the pass gate path
Npdn dn d1 vdd vdd pmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Nndn dn d1 vss vss nmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Nntd d2 vdd qd vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, delay equal to one inverter
Nptd d2 vss qd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, delay equal to one inverter
Npdnb dnb d2 vdd vdd pmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Nndnb dnb d2 vss vss nmos_slvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ 3 fins, drives the pump switches
Npkdn dnb dn vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing
Nnkdn dnb dn vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing
Npkdnb dn dnb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing
Nnkdnb dn dnb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, aligns the crossing

* reset and its delay
Nna1 rn qu rnx vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, stacked pull-down
Nna2 rnx qd vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, stacked pull-down
Npa1 rn qu vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npa2 rn qd vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npr1 r1 rn vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ long channel, sets the reset pulse width
Nnr1 r1 rn vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ long channel, sets the reset pulse width
Npr2 r2 r1 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ long channel, sets the reset pulse width
Nnr2 r2 r1 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ long channel, sets the reset pulse width
Npr3 r3 r2 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ long channel, sets the reset pulse width
Nnr3 r3 r2 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ long channel, sets the reset pulse width
Npr4 r4 r3 vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, sets the reset pulse width
Nnr4 r4 r3 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, sets the reset pulse width
Npr5 rst r4 vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, sets the reset pulse width
Nnr5 rst r4 vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, sets the reset pulse width
Nprb rstb rst vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives both slaves
Nnrb rstb rst vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives both slaves

* sampling clock delay
Npw1 w1 ref vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw1 w1 ref vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw1 vss w1 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw2 w2 w1 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw2 w2 w1 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw2 vss w2 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw3 w3 w2 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw3 w3 w2 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw3 vss w3 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw4 w4 w3 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw4 w4 w3 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw4 vss w4 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw5 w5 w4 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw5 w5 w4 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw5 vss w5 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw6 w6 w5 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw6 w6 w5 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw6 vss w6 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw7 w7 w6 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw7 w7 w6 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw7 vss w7 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw8 w8 w7 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw8 w8 w7 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw8 vss w8 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw9 w9 w8 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw9 w9 w8 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw9 vss w9 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npw10 refd w9 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nnw10 refd w9 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Ncw10 vss refd vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay

* dn delay
Npe1 e1 qd vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nne1 e1 qd vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nce1 vss e1 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npe2 e2 e1 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nne2 e2 e1 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nce2 vss e2 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npe3 e3 e2 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nne3 e3 e2 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nce3 vss e3 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npe4 e4 e3 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nne4 e4 e3 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nce4 vss e4 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npe5 e5 e4 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nne5 e5 e4 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nce5 vss e5 vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay
Npe6 dnd e5 vdd vdd pmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nne6 dnd e5 vss vss nmos_slvt l=42n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, long channel delay
Nce6 vss dnd vss vss nmos_slvt l=42n nfin=14 delvtrand={vtmm*agauss(0,1,1)} $ gate load for delay

* late feedback sampler
Npsuc1 su_cb refd vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsuc1 su_cb refd vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npsuc2 su_c su_cb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsuc2 su_c su_cb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsut1 su_m su_cb qu vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, input pass gate
Npsut1 su_m su_c qu vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, input pass gate
Npsum su_mb su_m vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsum su_mb su_m vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npsuf su_mf su_mb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsuf su_mf su_mb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsut2 su_m su_c su_mf vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate
Npsut2 su_m su_cb su_mf vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate
Nnsut3 su_s su_c su_mb vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, slave pass gate
Npsut3 su_s su_cb su_mb vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, slave pass gate
Npsus su_q su_s vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsus su_q su_s vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npsug su_sf su_q vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsug su_sf su_q vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsut4 su_s su_cb su_sf vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate
Npsut4 su_s su_c su_sf vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate

* early feedback sampler
Npsdc1 sd_cb ref vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdc1 sd_cb ref vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npsdc2 sd_c sd_cb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdc2 sd_c sd_cb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdt1 sd_m sd_cb dnd vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, input pass gate
Npsdt1 sd_m sd_c dnd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, input pass gate
Npsdm sd_mb sd_m vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdm sd_mb sd_m vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npsdf sd_mf sd_mb vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdf sd_mf sd_mb vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdt2 sd_m sd_c sd_mf vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate
Npsdt2 sd_m sd_cb sd_mf vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate
Nnsdt3 sd_s sd_c sd_mb vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, slave pass gate
Npsdt3 sd_s sd_cb sd_mb vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, slave pass gate
Npsds sd_q sd_s vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsds sd_q sd_s vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npsdg sd_sf sd_q vdd vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdg sd_sf sd_q vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nnsdt4 sd_s sd_cb sd_sf vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate
Npsdt4 sd_s sd_c sd_sf vdd pmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, keeper pass gate

* window flag
Nno1 wn su_q vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Nno2 wn sd_q vss vss nmos_slvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ min size, logic
Npo1 wnx su_q vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, stacked pull-up
Npo2 wn sd_q wnx vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, stacked pull-up
Npo pwin wn vdd vdd pmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives the logic input
Nno pwin wn vss vss nmos_slvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ 2 fins, drives the logic input

* wire load
Cw_mu mu vss {cwire}
Cw_mub mub vss {cwire}
Cw_mux mux vss {cwire}
Cw_muy muy vss {cwire}
Cw_qub qub vss {cwire}
Cw_qu qu vss {cwire}
Cw_qubx qubx vss {cwire}
Cw_quby quby vss {cwire}
Cw_qubz qubz vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_md md vss {cwire}
Cw_mdb mdb vss {cwire}
Cw_mdx mdx vss {cwire}
Cw_mdy mdy vss {cwire}
Cw_qdb qdb vss {cwire}
Cw_qd qd vss {cwire}
Cw_qdbx qdbx vss {cwire}
Cw_qdby qdby vss {cwire}
Cw_qdbz qdbz vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_rn rn vss {cwire}
Cw_rnx rnx vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_w3 w3 vss {cwire}
Cw_w4 w4 vss {cwire}
Cw_w5 w5 vss {cwire}
Cw_w6 w6 vss {cwire}
Cw_w7 w7 vss {cwire}
Cw_w8 w8 vss {cwire}
Cw_w9 w9 vss {cwire}
Cw_refd refd vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_dnd dnd vss {cwire}
Cw_su_cb su_cb vss {cwire}
Cw_su_c su_c vss {cwire}
Cw_su_m su_m vss {cwire}
Cw_su_mb su_mb vss {cwire}
Cw_su_mf su_mf vss {cwire}
Cw_su_s su_s vss {cwire}
Cw_su_q su_q vss {cwire}
Cw_su_sf su_sf vss {cwire}
Cw_sd_cb sd_cb vss {cwire}
Cw_sd_c sd_c vss {cwire}
Cw_sd_m sd_m vss {cwire}
Cw_sd_mb sd_mb vss {cwire}
Cw_sd_mf sd_mf vss {cwire}
Cw_sd_s sd_s vss {cwire}
Cw_sd_q sd_q vss {cwire}
Cw_sd_sf sd_sf vss {cwire}
Cw_wn wn vss {cwire}
Cw_wnx wnx vss {cwire}
.ends
