* signflop: the sign flop. First cut, pre-layout.
*
* Which of UP or DN moved more charge in a cycle, taken from the PFD's own outputs so that its
* threshold is the PFD's own zero. Two dynamic integrating nodes a and b are precharged while fb
* is low; in the cycle's pulse window (fb high) UP discharges a and DN discharges b, each in
* proportion to its pulse, runts included. At fb's falling edge a clocked StrongARM comparator
* decides which node is lower and an SR latch holds the decision for a whole cycle (early = 1:
* UP moved more, i.e. ref_d led). fired = NAND of a and b, latched through transmission gates
* that are open while fb is high: 0 when neither pulse pulled its node past the gate threshold.
* Second cut: fired is stored in a static latch (gate, inverter, weak keeper) instead of two
* floating gate nodes, so every node has a DC path (the -40 C operating point failed on the
* floating nodes); integrators 3 fins so that runts of a few ps pull a or b further.
* Outputs: early changes shortly after fb falls; fired follows the pulses while fb is high and
* holds from fb's fall; both are valid from fb's fall + ~30 ps to the next fb rise.
* Devices: 37.
.subckt signflop up dn fb early fired vdd vss

* ---- clock: fbn (fast fall, slow rise), fbd (fast rise, slow fall): the precharge of a, b
*      ends within a few ps of fb's rise, and starts well after the comparator has decided
Npc1  fbn  fb    vdd vdd pmos_rvt nfin=1 l=20n   $ weak pull-up: the comparator fires a little after fb falls
Nnc1  fbn  fb    vss vss nmos_lvt nfin=2 l=20n   $ strong pull-down: fbn falls fast on fb rise
Npc2  fbd  fbn   vdd vdd pmos_lvt nfin=2 l=20n   $ strong pull-up: precharge of a, b released fast
Nnc2  fbd  fbn   vss vss nmos_rvt nfin=1 l=40n   $ weak, long: precharge starts ~20 ps after fb falls (comparator has decided)

* ---- integrators
Npa   a    fbd   vdd vdd pmos_lvt nfin=1 l=20n   $ precharge of a while fb low
Npb   b    fbd   vdd vdd pmos_lvt nfin=1 l=20n   $ precharge of b
Nia   a    up    vss vss nmos_slvt nfin=3 l=20n  $ UP discharges a; slvt, 3 fins so that sub-vdd/2 runts still count
Nib   b    dn    vss vss nmos_slvt nfin=3 l=20n  $ DN discharges b; matched to Nia (the threshold is the symmetry)

* ---- StrongARM comparator, clocked by fbn (evaluates while fb is low)
Nst   ns   fbn   vss vss nmos_lvt nfin=2 l=20n   $ tail
Nsa   p1   a     ns  vss nmos_lvt nfin=2 l=20n   $ input pair: the lower node draws less, its side stays high
Nsb   p2   b     ns  vss nmos_lvt nfin=2 l=20n   $ input pair, matched
Nx1   so1  so2   p1  vss nmos_lvt nfin=1 l=20n   $ cross-coupled latch
Nx2   so2  so1   p2  vss nmos_lvt nfin=1 l=20n   $ cross-coupled latch
Npx1  so1  so2   vdd vdd pmos_lvt nfin=1 l=20n   $ cross-coupled latch
Npx2  so2  so1   vdd vdd pmos_lvt nfin=1 l=20n   $ cross-coupled latch
Npr1  so1  fbn   vdd vdd pmos_lvt nfin=1 l=20n   $ precharge while fb high (so1 = so2 = 1: the SR latch holds)
Npr2  so2  fbn   vdd vdd pmos_lvt nfin=1 l=20n   $ precharge

* ---- SR latch: so2 low (a lower: UP moved more) sets early, so1 low resets it
Nq1p1 early so2  vdd vdd pmos_lvt nfin=1 l=20n   $ NAND(so2, eb)
Nq1p2 early eb   vdd vdd pmos_lvt nfin=1 l=20n   $ NAND(so2, eb)
Nq1n1 early so2  mq1 vss nmos_lvt nfin=1 l=20n   $ NAND(so2, eb)
Nq1n2 mq1   eb   vss vss nmos_lvt nfin=1 l=20n   $ NAND(so2, eb)
Nq2p1 eb   so1   vdd vdd pmos_lvt nfin=1 l=20n   $ NAND(so1, early)
Nq2p2 eb   early vdd vdd pmos_lvt nfin=1 l=20n   $ NAND(so1, early)
Nq2n1 eb   so1   mq2 vss nmos_lvt nfin=1 l=20n   $ NAND(so1, early)
Nq2n2 mq2  early vss vss nmos_lvt nfin=1 l=20n   $ NAND(so1, early)

* ---- fired: NAND(a, b) while fb is high, latched at fb's fall in a static latch (fl, flb)
Nfp1  fo   a     vdd vdd pmos_lvt nfin=1 l=20n   $ NAND(a, b) pull-up
Nfp2  fo   b     vdd vdd pmos_lvt nfin=1 l=20n   $ NAND(a, b) pull-up
Nfn1  fo   a     mf  vss nmos_lvt nfin=1 l=20n   $ NAND(a, b) series pull-down
Nfn2  mf   b     vss vss nmos_lvt nfin=1 l=20n   $ NAND(a, b) series pull-down
Ntn   fl   fb    fo  vss nmos_lvt nfin=1 l=20n   $ transmission gate fo -> fl, open while fb high
Ntp   fl   fbn   fo  vdd pmos_lvt nfin=1 l=20n   $ transmission gate
Nlp   flb  fl    vdd vdd pmos_lvt nfin=1 l=20n   $ latch inverter fl -> flb
Nln   flb  fl    vss vss nmos_lvt nfin=1 l=20n   $ latch inverter
Nkp   fl   flb   vdd vdd pmos_rvt nfin=1 l=40n   $ weak keeper flb -> fl: static storage (the op at -40 C needs a DC path), overridden by the gate
Nkn   fl   flb   vss vss nmos_rvt nfin=1 l=40n   $ weak keeper
Nop   fired flb  vdd vdd pmos_lvt nfin=1 l=20n   $ output inverter
Non   fired flb  vss vss nmos_lvt nfin=1 l=20n   $ output inverter

* ---- wire load on every net
Cw_up    up    vss {wire_cap}
Cw_dn    dn    vss {wire_cap}
Cw_fb    fb    vss {wire_cap}
Cw_early early vss {wire_cap}
Cw_fired fired vss {wire_cap}
Cw_fbn   fbn   vss {wire_cap}
Cw_fbd   fbd   vss {wire_cap}
Cw_a     a     vss {wire_cap}
Cw_b     b     vss {wire_cap}
Cw_ns    ns    vss {wire_cap}
Cw_p1    p1    vss {wire_cap}
Cw_p2    p2    vss {wire_cap}
Cw_so1   so1   vss {wire_cap}
Cw_so2   so2   vss {wire_cap}
Cw_eb    eb    vss {wire_cap}
Cw_mq1   mq1   vss {wire_cap}
Cw_mq2   mq2   vss {wire_cap}
Cw_fo    fo    vss {wire_cap}
Cw_fl    fl    vss {wire_cap}
Cw_flb   flb   vss {wire_cap}
Cw_mf    mf    vss {wire_cap}
.ends signflop
