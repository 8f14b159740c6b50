.subckt dutydet p n cmp_clk chop dcmp vdd vss
* two-pole averages
R1p p a1p {18k*rscale}
C1p a1p vss {1p*cscale}
R2p a1p a2p {180k*rscale}
C2p a2p vss {100f*cscale}
R1n n a1n {18k*rscale}
C1n a1n vss {1p*cscale}
R2n a1n a2n {180k*rscale}
C2n a2n vss {100f*cscale}

* chop phase
Nchp chopb chop vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives four switch gates and the output select
Nchn chopb chop vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives four switch gates and the output select

* input chopping switches
Nsdpn a2p chopb ip vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ static during a phase, size sets only injection
Nsdpp a2p chop ip vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ pmos half of the transmission gate for mid-rail levels
Nsdnn a2n chopb im vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ static during a phase, size sets only injection
Nsdnp a2n chop im vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ pmos half of the transmission gate for mid-rail levels
Nsxpn a2p chop im vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same as the direct switches
Nsxpp a2p chopb im vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same as the direct switches
Nsxnn a2n chop ip vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same as the direct switches
Nsxnp a2n chopb ip vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ same as the direct switches

* clock buffer
Nkap clkb cmp_clk vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ sharp edges whatever drives cmp_clk
Nkan clkb cmp_clk vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ sharp edges whatever drives cmp_clk
Nkbp clk clkb vdd vdd pmos_lvt l=21n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ drives the tail and four reset devices
Nkbn clk clkb vss vss nmos_lvt l=21n nfin=6 delvtrand={vtmm*agauss(0,1,1)} $ drives the tail and four reset devices

* strongarm comparator
Ntail t clk vss vss nmos_lvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ decision in well under the 2 ns high phase
Nip di1 ip t vss nmos_slvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ slvt for overdrive at a mid-rail common mode
Nim di2 im t vss nmos_slvt l=21n nfin=4 delvtrand={vtmm*agauss(0,1,1)} $ slvt for overdrive at a mid-rail common mode
Nx1 o1 o2 di1 vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ cross-coupled pair
Nx2 o2 o1 di2 vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ cross-coupled pair
Npx1 o1 o2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ cross-coupled pair
Npx2 o2 o1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ cross-coupled pair
Nro1 o1 clk vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset, slow clock so one fin
Nro2 o2 clk vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset, slow clock so one fin
Nrd1 di1 clk vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset of the pair drains removes memory
Nrd2 di2 clk vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ reset of the pair drains removes memory

* decision buffers
Nbo1p s1 o1 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ both low in reset, so the latch state never loads o1 or o2 unequally
Nbo1n s1 o1 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ both low in reset, so the latch state never loads o1 or o2 unequally
Nbo2p s2 o2 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ both low in reset, so the latch state never loads o1 or o2 unequally
Nbo2n s2 o2 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ both low in reset, so the latch state never loads o1 or o2 unequally

* hold latch
Nlp1 l1 s2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch, two in series
Nlp2 q qb l1 vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch, two in series
Nln1 q s2 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch
Nln2 q qb vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch
Nlp3 l2 s1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch, two in series
Nlp4 qb q l2 vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch, two in series
Nln3 qb s1 vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch
Nln4 qb q vss vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ nor set-reset latch

* output sense select
Nmqn qb chopb sel vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ static select, minimum size
Nmqp qb chop sel vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ static select, minimum size
Nmbn q chop sel vss nmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ static select, minimum size
Nmbp q chopb sel vdd pmos_lvt l=21n nfin=1 delvtrand={vtmm*agauss(0,1,1)} $ static select, minimum size
Nop dcmp sel vdd vdd pmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives the logic input
Non dcmp sel vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)} $ drives the logic input

* wire loads
Cw_a1p a1p vss {cwire}
Cw_a2p a2p vss {cwire}
Cw_a1n a1n vss {cwire}
Cw_a2n a2n vss {cwire}
Cw_chopb chopb vss {cwire}
Cw_ip ip vss {cwire}
Cw_im im vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clk clk vss {cwire}
Cw_t t vss {cwire}
Cw_di1 di1 vss {cwire}
Cw_di2 di2 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_sel sel vss {cwire}
.ends
