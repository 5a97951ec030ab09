* pfd: no-spike phase-frequency detector (the architecture, row pfd; review finding R7).
* First cut, pre-layout. Status: never overlaps, but against the first-cut pump it still has
* a dead zone of about +1..+2 ps on the UP side (the pump's NMOS steering pair ignores UP runts
* below ~0.33 V); the next step is a complement (upb/dnb) that dips further during a runt.
*
* A three-state core of two dynamic edge-triggered set/reset cells (state high on the
* rising edge of its input, cleared by a common reset through a reset delay), whose raw
* states are gated so that each output is high only while its own state is set and the other
* state is not: UP = UPraw AND NOT DNkill, DN = DNraw AND NOT UPkill. The kill signals are
* the other side's state one inverter later, so in lock each output carries a runt of about
* one inverter delay that stays below vdd/2 on both sides, grows on one side as it shrinks
* on the other, and keeps the charge per cycle linear through zero (no dead zone) without
* UP and DN ever being both above vdd/2. The faster input keeps its side asserted (three-state
* frequency detection is kept).
*
* Cell per side (input ck, reset rst):  x  = precharged high while ck is low (and rst low),
*                                            pulled low by rst; floats while ck is high
*                                       qb = NAND(ck, x): falls on ck rising if x is high
*                                       q  = NOT qb (the kill signal for the other side)
* Reset: rst = NOR(qbu, qbd) through two inverters (the reset delay that keeps the later
* state full-swing before it is cleared).  Outputs: up = NOR(qbu, qd), dn = NOR(qbd, qu),
* upb, dnb = their complements for the pump's other steering side.
* Devices: 38.  All at L = 20 nm (speed: the gating and the runts need the fastest edges).
.subckt pfd ref_d fb up upb dn dnb vdd vss

* ---- UP cell (ck = ref_d)
Npxu1 mxu  ref_d vdd vdd pmos_rvt nfin=1 l=20n   $ precharge of xu while ref_d low; rvt, 1 fin: leaks less while xu floats
Npxu2 xu   rst   mxu vdd pmos_rvt nfin=1 l=20n   $ blocks the precharge while rst is high (no fight with Nnxu)
Nnxu  xu   rst   vss vss nmos_lvt nfin=2 l=20n   $ reset pull-down of xu; 2 fins: wins the ref_d-low race quickly
Npqu1 qbu  ref_d vdd vdd pmos_lvt nfin=1 l=20n   $ NAND(ref_d, xu) pull-up, ck side
Npqu2 qbu  xu    vdd vdd pmos_lvt nfin=2 l=20n   $ NAND pull-up on reset: sets the reset-release edge
Nnqu1 qbu  ref_d mqu vss nmos_lvt nfin=3 l=20n  $ series pull-down, 3 fins: fast set edge (it starts UP) into the larger gating NOR
Nnqu2 mqu  xu    vss vss nmos_lvt nfin=3 l=20n   $ series pull-down, x side
Npku  qu   qbu   vdd vdd pmos_lvt nfin=3 l=20n  $ kill inverter for DN: with the NOR below sets the zero-error runt (peak 0.33 V at tt)
Nnku  qu   qbu   vss vss nmos_lvt nfin=3 l=20n  $ kill inverter: 2 fins let the runts pass vdd/2 (overlap), 4 left a dead zone

* ---- DN cell (ck = fb), mirror of the UP cell
Npxd1 mxd  fb    vdd vdd pmos_rvt nfin=1 l=20n   $ as Npxu1
Npxd2 xd   rst   mxd vdd pmos_rvt nfin=1 l=20n   $ as Npxu2
Nnxd  xd   rst   vss vss nmos_lvt nfin=2 l=20n   $ as Nnxu
Npqd1 qbd  fb    vdd vdd pmos_lvt nfin=1 l=20n   $ as Npqu1
Npqd2 qbd  xd    vdd vdd pmos_lvt nfin=2 l=20n   $ as Npqu2
Nnqd1 qbd  fb    mqd vss nmos_lvt nfin=3 l=20n   $ as Nnqu1
Nnqd2 mqd  xd    vss vss nmos_lvt nfin=3 l=20n   $ as Nnqu2
Npkd  qd   qbd   vdd vdd pmos_lvt nfin=3 l=20n  $ kill inverter for UP, as Npku
Nnkd  qd   qbd   vss vss nmos_lvt nfin=3 l=20n  $ as Nnku

* ---- reset: NOR(qbu, qbd) and two inverters of delay
Nprs1 mrs  qbu   vdd vdd pmos_lvt nfin=2 l=20n   $ reset NOR series pull-up
Nprs2 rs0  qbd   mrs vdd pmos_lvt nfin=2 l=20n   $ reset NOR series pull-up
Nnrs1 rs0  qbu   vss vss nmos_lvt nfin=1 l=20n   $ reset NOR pull-down (ends the reset)
Nnrs2 rs0  qbd   vss vss nmos_lvt nfin=1 l=20n   $ reset NOR pull-down
Npr1  rs1  rs0   vdd vdd pmos_lvt nfin=1 l=20n   $ reset delay inverter 1, minimum
Nnr1  rs1  rs0   vss vss nmos_lvt nfin=1 l=20n   $ reset delay inverter 1, minimum
Npr2  rst  rs1   vdd vdd pmos_lvt nfin=2 l=20n   $ reset driver: 4 gate loads (2 fins each)
Nnr2  rst  rs1   vss vss nmos_lvt nfin=2 l=20n   $ reset driver

* ---- gating: up = NOR(qbu, qd), dn = NOR(qbd, qu)
Npgu1 mgu  qd    vdd vdd pmos_lvt nfin=10 l=20n  $ gating NOR pull-up: drives the pump's 16-fin steering gate
Npgu2 up   qbu   mgu vdd pmos_lvt nfin=10 l=20n  $ gating NOR pull-up, set side at the output: fast rise into the pump
Nngu1 up   qbu   vss vss nmos_lvt nfin=3 l=20n  $ pull-down on reset release
Nngu2 up   qd    vss vss nmos_lvt nfin=6 l=20n  $ pull-down by the kill: ends the pulse one kill-inverter delay after the other edge
Npgd1 mgd  qu    vdd vdd pmos_lvt nfin=10 l=20n  $ gating NOR pull-up: drives the pump's 16-fin steering gate
Npgd2 dn   qbd   mgd vdd pmos_lvt nfin=10 l=20n  $ gating NOR pull-up, set side at the output: fast rise into the pump
Nngd1 dn   qbd   vss vss nmos_lvt nfin=3 l=20n  $ pull-down on reset release
Nngd2 dn   qu    vss vss nmos_lvt nfin=6 l=20n  $ pull-down by the kill: ends the pulse one kill-inverter delay after the other edge

* ---- complements for the pump's other steering side
Npou  upb  up    vdd vdd pmos_lvt nfin=3 l=20n  $ weak pull-up: the complement follows sub-vdd/2 runts (skewed low threshold)
Nnou  upb  up    vss vss nmos_slvt nfin=10 l=20n  $ slvt, 10 fins against the pump's 16-fin gate: a runt on up/dn still dips the complement
Npod  dnb  dn    vdd vdd pmos_lvt nfin=3 l=20n  $ weak pull-up: the complement follows sub-vdd/2 runts (skewed low threshold)
Nnod  dnb  dn    vss vss nmos_slvt nfin=10 l=20n  $ slvt, 10 fins against the pump's 16-fin gate: a runt on up/dn still dips the complement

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
Cw_qu    qu    vss {wire_cap_pfd}
Cw_mxd   mxd   vss {wire_cap_pfd}
Cw_xd    xd    vss {wire_cap_pfd}
Cw_qbd   qbd   vss {wire_cap_pfd}
Cw_mqd   mqd   vss {wire_cap_pfd}
Cw_qd    qd    vss {wire_cap_pfd}
Cw_mrs   mrs   vss {wire_cap_pfd}
Cw_rs0   rs0   vss {wire_cap_pfd}
Cw_rs1   rs1   vss {wire_cap_pfd}
Cw_rst   rst   vss {wire_cap_pfd}
Cw_mgu   mgu   vss {wire_cap_pfd}
Cw_mgd   mgd   vss {wire_cap_pfd}
.ends pfd
