.subckt divn clk en div_sel0 div_sel1 fb vdd vss
* reset from en
Nrst_p rst en vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ static control, speed not needed
Nrst_n rst en vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ static control, speed not needed
* clock input buffer
Nib1_p clkb clk vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ keeps the divider state off clk, so the load on i is the same in every cycle
Nib1_n clkb clk vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ keeps the divider state off clk, so the load on i is the same in every cycle
Nib2_p clkd clkb vdd vdd pmos_lvt l=21n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ eighteen clocked gate fins
Nib2_n clkd clkb vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ eighteen clocked gate fins
* prescaler by two on clk
Npre_pd pre_x pre_qb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ input stage sized for 4.6 GHz at ss
Npre_pc pre_a clkd pre_x vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ input stage sized for 4.6 GHz at ss
Npre_nd pre_a pre_qb vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ pulls a low, one fin is enough
Npre_pr pre_r rst vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ reset cut in the precharge, wide to keep it fast
Npre_pp pre_b clkd pre_r vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ precharge within half of a 4.6 GHz period
Npre_ne pre_b pre_a pre_e vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ evaluate ahead of the output stage
Npre_nc pre_e clkd vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ evaluate ahead of the output stage
Npre_nr pre_b rst vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset holds b low, so pre_qb stays high
Npre_po pre_qb pre_b vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives its own input and the clock buffer
Npre_no pre_qb clkd pre_f vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives its own input and the clock buffer
Npre_nb pre_f pre_b vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives its own input and the clock buffer
* counter clock buffer
Nck_p cclk pre_qb vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ twelve clocked gates of the counter
Nck_n cclk pre_qb vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ twelve clocked gates of the counter
* counter bit 0 input
Nc0_n1 c0_a qb2 c0_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_n2 c0_m qb1 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_n3 c0_m q0 c0_s vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_n4 c0_s div_sel1 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_p1 c0_x qb2 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_p2 c0_y qb1 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_p3 c0_x q0 c0_y vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_p4 c0_x div_sel1 c0_y vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_pc c0_a cclk c0_x vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
* counter bit 0 latch
Nc0_pr c0_r rst vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ reset cut in the precharge
Nc0_pp c0_b cclk c0_r vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ stacked precharge
Nc0_ne c0_b c0_a c0_e vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_nc c0_e cclk vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_nr c0_b rst vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset holds b low, so the bit reads zero
Nc0_po qb0 c0_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_no qb0 cclk c0_f vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_nb c0_f c0_b c0_g vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc0_nx c0_g c0_d vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ blocks the qb dip while b is still falling
* counter bit 1 input
Nc1_pd c1_x q0 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc1_pc c1_a cclk c1_x vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc1_nd c1_a q0 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
* counter bit 1 latch
Nc1_pr c1_r rst vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ reset cut in the precharge
Nc1_pp c1_b cclk c1_r vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ stacked precharge
Nc1_ne c1_b c1_a c1_e vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc1_nc c1_e cclk vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc1_nr c1_b rst vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset holds b low, so the bit reads zero
Nc1_po qb1 c1_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc1_no qb1 cclk c1_f vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc1_nb c1_f c1_b c1_g vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc1_nx c1_g q0 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ blocks the qb dip while b is still falling
* counter bit 2 input
Nc2_n1 c2_a q1 c2_m vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_n2 c2_m div_sel0 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_n3 c2_m div_sel1 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_p1 c2_x q1 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_p2 c2_y div_sel0 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_p3 c2_x div_sel1 c2_y vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_pc c2_a cclk c2_x vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
* counter bit 2 latch
Nc2_pr c2_r rst vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ reset cut in the precharge
Nc2_pp c2_b cclk c2_r vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ stacked precharge
Nc2_ne c2_b c2_a c2_e vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_nc c2_e cclk vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_nr c2_b rst vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset holds b low, so the bit reads zero
Nc2_po qb2 c2_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_no qb2 cclk c2_f vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_nb c2_f c2_b c2_g vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ counter runs at half rate, minimum size
Nc2_nx c2_g c2_d vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ blocks the qb dip while b is still falling
* inverted input nodes of bits 0 and 2
Nd0_p c0_d c0_a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ drives one blocking device
Nd0_n c0_d c0_a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ drives one blocking device
Nd2_p c2_d c2_a vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ drives one blocking device
Nd2_n c2_d c2_a vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ drives one blocking device
* true outputs of bits 0 and 1
Nq0_p q0 qb0 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ eight gate fins, settles within a clk period
Nq0_n q0 qb0 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ eight gate fins, settles within a clk period
Nq1_p q1 qb1 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ two gate loads
Nq1_n q1 qb1 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ two gate loads
* retiming flip-flop on clk
Nrt_pd rt_x q0 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data settles a full clk period ahead
Nrt_pc rt_a clkd rt_x vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data settles a full clk period ahead
Nrt_nd rt_a q0 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ data settles a full clk period ahead
Nrt_pr rt_r rst vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ reset cut in the precharge, wide to keep it fast
Nrt_pp rt_b clkd rt_r vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ precharge within half of a 4.6 GHz period
Nrt_ne rt_b rt_a rt_e vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ evaluate ahead of the output stage
Nrt_nc rt_e clkd vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ evaluate ahead of the output stage
Nrt_nr rt_b rst vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset holds b low, so fb stays low
Nrt_po rt_qb rt_b vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives the fb inverter
Nrt_no rt_qb clkd rt_f vss nmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ clk to fb timing path
Nrt_nb rt_f rt_b rt_g vss nmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ clk to fb timing path
Nrt_nx rt_g q0 vss vss nmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ blocks the dip that would be a false fb edge, wide as it is in the timing stack
* fb driver
Nfb_p fb rt_qb vdd vdd pmos_lvt l=21n nfin=3 delvtrand={vtmm*agauss(0,1,1)} $ rising edge into a pfd clock input and the logic
Nfb_n fb rt_qb vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ falling edge is not timed
* wire loads
Cw_rst rst vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clkd clkd vss {cwire}
Cw_pre_x pre_x vss {cwire}
Cw_pre_a pre_a vss {cwire}
Cw_pre_r pre_r vss {cwire}
Cw_pre_b pre_b vss {cwire}
Cw_pre_e pre_e vss {cwire}
Cw_pre_f pre_f vss {cwire}
Cw_pre_qb pre_qb vss {cwire}
Cw_cclk cclk vss {cwire}
Cw_c0_a c0_a vss {cwire}
Cw_c0_m c0_m vss {cwire}
Cw_c0_s c0_s vss {cwire}
Cw_c0_x c0_x vss {cwire}
Cw_c0_y c0_y vss {cwire}
Cw_c0_r c0_r vss {cwire}
Cw_c0_b c0_b vss {cwire}
Cw_c0_e c0_e vss {cwire}
Cw_c0_f c0_f vss {cwire}
Cw_c0_g c0_g vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_c1_a c1_a vss {cwire}
Cw_c1_x c1_x vss {cwire}
Cw_c1_r c1_r vss {cwire}
Cw_c1_b c1_b vss {cwire}
Cw_c1_e c1_e vss {cwire}
Cw_c1_f c1_f vss {cwire}
Cw_c1_g c1_g vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_c2_a c2_a vss {cwire}
Cw_c2_m c2_m vss {cwire}
Cw_c2_x c2_x vss {cwire}
Cw_c2_y c2_y vss {cwire}
Cw_c2_r c2_r vss {cwire}
Cw_c2_b c2_b vss {cwire}
Cw_c2_e c2_e vss {cwire}
Cw_c2_f c2_f vss {cwire}
Cw_c2_g c2_g vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_c0_d c0_d vss {cwire}
Cw_c2_d c2_d vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_rt_x rt_x vss {cwire}
Cw_rt_a rt_a vss {cwire}
Cw_rt_r rt_r vss {cwire}
Cw_rt_b rt_b vss {cwire}
Cw_rt_e rt_e vss {cwire}
Cw_rt_f rt_f vss {cwire}
Cw_rt_g rt_g vss {cwire}
Cw_rt_qb rt_qb vss {cwire}
.ends
