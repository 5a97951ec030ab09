* pfd: no-spike phase-frequency detector.
* Third cut, pre-layout (predictive models). 56 devices.
*
* A three-state core of two dynamic edge-triggered set/reset cells (state high on the rising
* edge of its input, cleared by a common reset through a reset delay, which keeps frequency
* detection: the faster input keeps its side asserted). Each cell's state holds until the
* reset, not only while its input is high: qbu = NOT((ref_d OR hu) AND xu), with hu the
* cell's own state through a small inverter of its own (Nnhu, Nphu; driving the hold from the
* kill inverter loaded it and let the zero-error runts reach vdd/2 at ss and ff). Without that hold a state that
* outlived its input's high time (fb is high 1.07 ns) was lost, and with fb fast the next
* reference edge set UP: frequency detection pushed the wrong way (the design notes, loop). Each raw state is gated against the
* other's: nu = NOR(qbu, qd) is high only while the UP state is set and the DN state (one kill
* inverter later) is not; nd likewise. In lock both states rise nearly together and nu, nd
* carry only runts one kill-inverter delay wide, which grow on the leading side and shrink on
* the other as the error grows.
* Each gated node then drives its own three-inverter path; stage 1 (1 lvt PMOS fin against
* 6 slvt NMOS fins: a low threshold for narrow runts, set by device strength rather than by
* wire load) turns the leading side's runt into a full-swing pulse once the error passes
* about 1 ps, and keeps the zero-error runts of both sides out of the pump (up, dn peak
* 0.06-0.15 V at zero error at tt, ss, ff and with doubled wire load). Stage 2 gives the
* true-polarity up/dn, stage 3 the complements. The pump's two halves therefore see only
* full-swing pulses derived from the non-overlapping nu/nd, on matched paths; no complement
* dips on a zero-error runt.
* Trailing edge: rst (the reset, both states set) pulls up/dn low directly (Nn4u, Nn4d); the
* weak stage-1 pull-up alone stretched every pulse by ~20 ps at tt.
* Known property (open): a pulse that passes stage 1 is full swing, so its width is |error|
* plus a stretch of ~13 ps at tt (~10 ff, ~17 ss and tt with doubled wire load), and the
* charge per cycle steps from ~0.01 fC at +-1 ps to ~0.45 fC at +-2 ps (icp 128): monotonic,
* but the gain within +-2 ps is several times the +-50 ps gain.
* All at L = 20 nm (speed: the gating and its runts need the fastest edges).
.subckt pfd ref_d fb up upb dn dnb vdd vss

* ---- UP cell (ck = ref_d)
Npxu1 mxu  ref_d vdd vdd pmos_rvt nfin=1 l=20n   $ precharge of xu while ref_d low; rvt, 1 fin: leaks less while xu floats
Npxu2 xu   rst   mxu vdd pmos_rvt nfin=1 l=20n   $ blocks the precharge while rst is high (no fight with Nnxu)
Nnxu  xu   rst   vss vss nmos_lvt nfin=2 l=20n   $ reset pull-down of xu; 2 fins: wins the ref_d-low race quickly
Npqu1 qbu  ref_d pqu vdd pmos_lvt nfin=1 l=20n   $ pull-up through ref_d low, only while the state is clear (Nphu)
Nphu  pqu  hu    vdd vdd pmos_lvt nfin=1 l=20n   $ state hold: blocks that pull-up once the state is set, so ref_d falling does not clear it
Npqu2 qbu  xu    vdd vdd pmos_lvt nfin=2 l=20n   $ NAND pull-up on reset: sets the reset-release edge
Nnqu1 qbu  ref_d mqu vss nmos_lvt nfin=3 l=20n  $ series pull-down, 3 fins: fast set edge (it starts UP) into the larger gating NOR
Nnqu2 mqu  xu    vss vss nmos_lvt nfin=3 l=20n   $ series pull-down, x side
Nnhu  qbu  hu    mqu vss nmos_lvt nfin=1 l=20n   $ state hold: keeps qbu low after ref_d falls, until the reset pulls xu low
Nphiu hu   qbu   vdd vdd pmos_lvt nfin=1 l=20n   $ hold inverter: its own, so the kill inverter's delay (the runt width) keeps its load
Nnhiu hu   qbu   vss vss nmos_lvt nfin=1 l=20n   $ hold inverter, minimum
Npku  qu   qbu   vdd vdd pmos_lvt nfin=2 l=20n  $ kill inverter for DN: its delay is the width of the zero-error runt on nd; 2 fins: 1 fin made that runt depend on the wire load
Nnku  qu   qbu   vss vss nmos_lvt nfin=2 l=20n  $ kill inverter, matched pull-down

* ---- DN cell (ck = fb), mirror of the UP cell
Npxd1 mxd  fb    vdd vdd pmos_rvt nfin=1 l=20n   $ as Npxu1
Npxd2 xd   rst   mxd vdd pmos_rvt nfin=1 l=20n   $ as Npxu2
Nnxd  xd   rst   vss vss nmos_lvt nfin=2 l=20n   $ as Nnxu
Npqd1 qbd  fb    pqd vdd pmos_lvt nfin=1 l=20n   $ as Npqu1
Nphd  pqd  hd    vdd vdd pmos_lvt nfin=1 l=20n   $ as Nphu
Npqd2 qbd  xd    vdd vdd pmos_lvt nfin=2 l=20n   $ as Npqu2
Nnqd1 qbd  fb    mqd vss nmos_lvt nfin=3 l=20n   $ as Nnqu1
Nnqd2 mqd  xd    vss vss nmos_lvt nfin=3 l=20n   $ as Nnqu2
Nnhd  qbd  hd    mqd vss nmos_lvt nfin=1 l=20n   $ as Nnhu
Nphid hd   qbd   vdd vdd pmos_lvt nfin=1 l=20n   $ as Nphiu
Nnhid hd   qbd   vss vss nmos_lvt nfin=1 l=20n   $ as Nnhiu
Npkd  qd   qbd   vdd vdd pmos_lvt nfin=2 l=20n  $ kill inverter for UP, as Npku
Nnkd  qd   qbd   vss vss nmos_lvt nfin=2 l=20n  $ as Nnku

* ---- reset: NOR(qbu, qbd) and two inverters of delay
Nprs1 mrs  qbu   vdd vdd pmos_lvt nfin=2 l=20n   $ reset NOR series pull-up
Nprs2 rs0  qbd   mrs vdd pmos_lvt nfin=2 l=20n   $ reset NOR series pull-up
Nnrs1 rs0  qbu   vss vss nmos_lvt nfin=1 l=20n   $ reset NOR pull-down (ends the reset)
Nnrs2 rs0  qbd   vss vss nmos_lvt nfin=1 l=20n   $ reset NOR pull-down
Npr1  rs1  rs0   vdd vdd pmos_lvt nfin=1 l=20n   $ reset delay inverter 1, minimum
Nnr1  rs1  rs0   vss vss nmos_lvt nfin=1 l=20n   $ reset delay inverter 1, minimum
Npr2  rst  rs1   vdd vdd pmos_lvt nfin=4 l=20n   $ reset driver: 4 cell gates (2 fins each) and the two 6-fin trailing-edge pull-downs
Nnr2  rst  rs1   vss vss nmos_lvt nfin=4 l=20n   $ reset driver

* ---- gating: nu = NOR(qbu, qd), nd = NOR(qbd, qu); light load (one small inverter each)
Npgu1 mgu  qd    vdd vdd pmos_lvt nfin=4 l=20n  $ gating NOR pull-up: light load, so the runt rises steeply with the error
Npgu2 nu   qbu   mgu vdd pmos_lvt nfin=4 l=20n  $ gating NOR pull-up, set side at the output
Nngu1 nu   qbu   vss vss nmos_lvt nfin=2 l=20n  $ pull-down on reset release
Nngu2 nu   qd    vss vss nmos_lvt nfin=2 l=20n  $ pull-down by the kill
Npgd1 mgd  qu    vdd vdd pmos_lvt nfin=4 l=20n  $ as Npgu1
Npgd2 nd   qbd   mgd vdd pmos_lvt nfin=4 l=20n  $ as Npgu2
Nngd1 nd   qbd   vss vss nmos_lvt nfin=2 l=20n  $ as Nngu1
Nngd2 nd   qu    vss vss nmos_lvt nfin=2 l=20n  $ as Nngu2

* ---- inverter paths: stage 1 (1 fin) thresholds the gated runt the same way on both sides;
*      stage 2 gives the true-polarity full-swing up/dn; stage 3 their complements
Np1u  nub  nu    vdd vdd pmos_lvt nfin=1 l=20n  $ stage 1 pull-up: 1 fin, weak, so the stage trips on narrow runts
Nn1u  nub  nu    vss vss nmos_slvt nfin=6 l=20n  $ stage 1 pull-down: slvt, 6 fins: trips on the leading runt at ~1 ps error, not on the zero-error runt (9 fins loaded nu and tripped later)
Np2u  up   nub   vdd vdd pmos_lvt nfin=6 l=20n  $ stage 2: drives the pump's 16-fin vctrl switch, stage 3, signflop, lockwin
Nn2u  up   nub   vss vss nmos_lvt nfin=4 l=20n  $ stage 2
Nn4u  up   rst   vss vss nmos_lvt nfin=6 l=20n  $ trailing edge: reset ends the UP pulse directly (the weak stage-1 pull-up alone stretched pulses by ~20 ps); outweighs Np2u until nub has risen
Np3u  upb  up    vdd vdd pmos_lvt nfin=6 l=20n  $ stage 3: drives the 16-fin dump switch
Nn3u  upb  up    vss vss nmos_lvt nfin=4 l=20n  $ stage 3
Np1d  ndb  nd    vdd vdd pmos_lvt nfin=1 l=20n  $ as Np1u
Nn1d  ndb  nd    vss vss nmos_slvt nfin=6 l=20n  $ as Nn1u
Np2d  dn   ndb   vdd vdd pmos_lvt nfin=6 l=20n  $ stage 2: drives the 24-fin dump switch, stage 3, signflop, lockwin
Nn2d  dn   ndb   vss vss nmos_lvt nfin=4 l=20n  $ stage 2
Nn4d  dn   rst   vss vss nmos_lvt nfin=6 l=20n  $ as Nn4u
Np3d  dnb  dn    vdd vdd pmos_lvt nfin=6 l=20n  $ stage 3: drives the 24-fin vctrl switch
Nn3d  dnb  dn    vss vss nmos_lvt nfin=4 l=20n  $ stage 3

* ---- wire load on every net
Cw_ref_d ref_d vss {wire_cap_pfd}
Cw_fb    fb    vss {wire_cap_pfd}
Cw_up    up    vss {wire_cap_pfd}
Cw_upb   upb   vss {wire_cap_pfd}
Cw_dn    dn    vss {wire_cap_pfd}
Cw_dnb   dnb   vss {wire_cap_pfd}
Cw_mxu   mxu   vss {wire_cap_pfd}
Cw_xu    xu    vss {wire_cap_pfd}
Cw_qbu   qbu   vss {wire_cap_pfd}
Cw_mqu   mqu   vss {wire_cap_pfd}
Cw_pqu   pqu   vss {wire_cap_pfd}
Cw_hu    hu    vss {wire_cap_pfd}
Cw_qu    qu    vss {wire_cap_pfd}
Cw_mxd   mxd   vss {wire_cap_pfd}
Cw_xd    xd    vss {wire_cap_pfd}
Cw_qbd   qbd   vss {wire_cap_pfd}
Cw_mqd   mqd   vss {wire_cap_pfd}
Cw_pqd   pqd   vss {wire_cap_pfd}
Cw_hd    hd    vss {wire_cap_pfd}
Cw_qd    qd    vss {wire_cap_pfd}
Cw_mrs   mrs   vss {wire_cap_pfd}
Cw_rs0   rs0   vss {wire_cap_pfd}
Cw_rs1   rs1   vss {wire_cap_pfd}
Cw_rst   rst   vss {wire_cap_pfd}
Cw_mgu   mgu   vss {wire_cap_pfd}
Cw_mgd   mgd   vss {wire_cap_pfd}
Cw_nu    nu    vss {wire_cap_pfd}
Cw_nd    nd    vss {wire_cap_pfd}
Cw_nub   nub   vss {wire_cap_pfd}
Cw_ndb   ndb   vss {wire_cap_pfd}
.ends pfd
