* dtc: digital-to-time converter in the reference path, pre-layout.
*
* ref rises -> g rises -> stage A discharges n1 with a constant current into a load of
* Cfix plus eight binary capacitors Cs0..Cs7 whose bottom plates the code bits ground
* (bit high: the capacitor loads n1; bit low: its bottom plate floats and follows n1, so it
* adds only its small series parasitic). n1 crossing the threshold of B sets ref_d rising.
* Delay = C(code) * dV / I, linear in the code because every bit k is exactly 2^k copies of
* the bit-0 network (capacitor 2^k Cu and a switch of 6 * 2^k fins); the only part that is not
* proportional, the wire capacitance of each bottom-plate node, is met by Cwc added to each
* capacitor at the plain wire load. A plate's wire that differs from Cwc moves every bit by
* the same capacitance whatever its weight, which bends the curve by the number of bits set
* (about 3 such steps after the straight-line fit): Cu is 4.8 fF so that the doubled wire
* (0.3 fF) bends it by about 0.1 ps a bit, not 0.3 ps as with 1.2 fF.
*
* Only the rising edge of ref_d is used. The ramp runs while g is high; g = ref OR ref_late,
* where ref_late is ref with its falling edge delayed by Td (X1 with Ctd): the ramp may run
* past the fall of ref (slow corner, top codes) and n1 is restored Td after ref falls.
* B is gated by gb: while n1 is high (g low), ref_d is held low whatever n1 does, so a
* capacitor switched in while n1 is high (charge sharing dips n1) cannot make an edge.
* Code changes: exact from the next edge on when they fall between ref_d rising and the
* restore of n1 (ref fall + Td), where the loop's changes come (shortly after fb). In the
* first cut (capacitors and stage A a quarter of these), earlier changes never added or
* dropped an edge (scratch runs at tt, 0<->255 and 127<->128 toggled at -1.2..+1.8 ns from
* ref), but misplaced one edge: bits opened while n1 is high leave their bottom plate at 0 V,
* which dips below ground on the next ramp and loads it (up to +233 ps once); bits closed in
* the ramp's first part kick n1 down (edge early, up to ~-540 ps); changes in the last ~20 ps
* before ref_d move it by about 1 ps. Those runs were not repeated at these sizes.
* Devices: 27.
* Ports: ref ref_d dtc0..dtc7 vdd vss.
.subckt dtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd vss

* ---- ref_late: ref with its falling edge delayed by Td (measured ~0.16 ns at ff, ~0.6 ns at ss)
Nx1p xl   ref  vdd vdd pmos_lvt nfin=1 l=40n  $ weak, long pull-up: sets Td with Ctd (slow rise of xl)
Nx1n xl   ref  vss vss nmos_lvt nfin=2 l=20n  $ fast reset of xl on ref rising
Ctd  xl   vss  {20f*cap_scale}                $ Td = Ctd*vdd/2 / I(Nx1p)
Nx2p xlb  xl   vdd vdd pmos_lvt nfin=2 l=20n  $ squares up the slow xl: xlb = ref_late; 2 fins for the NOR's 16
Nx2n xlb  xl   vss vss nmos_lvt nfin=2 l=20n  $ its edge only ends the ramp window

* ---- gb = NOR(ref, ref_late), g = NOT(gb): the ramp window
Ngp1 mg   xlb  vdd vdd pmos_lvt nfin=12 l=20n $ NOR series pull-up: gb rises in time to restore n1
Ngp2 gb   ref  mg  vdd pmos_lvt nfin=12 l=20n $ NOR series pull-up, ref side at the output
Ngn1 gb   ref  vss vss nmos_lvt nfin=16 l=20n $ ref rising pulls gb down fast: start of the delay edge
Ngn2 gb   xlb  vss vss nmos_lvt nfin=4 l=20n  $ holds gb low from ref_late; not timing-critical
Ngip g    gb   vdd vdd pmos_lvt nfin=64 l=20n $ drives A's gates (268 fins) so the ramp starts within ~15 ps of ref
Ngin g    gb   vss vss nmos_lvt nfin=32 l=20n $ g falling only restores n1

* ---- stage A: the ramp on n1
Nan  n1   g    vss vss nmos_lvt nfin=12 l=20n $ ramp current: ~450 ps across the full-scale load at ff, ~1.16 ns at ss
Nap  n1   g    vdd vdd pmos_lvt nfin=256 l=20n $ restore: a fin for 5.9 fF of load brings n1 back to vdd (to ~0.1 mV) within ~1 ns at ss at full scale; 3/4 of that left 1 mV (3.8 ps)

* ---- switched capacitor loads: bit k = 2^k copies of (Cu + Cwc, 6-fin switch)
* Switches: rvt, 6 fins a unit. lvt at 4 fins a unit bent the curve at ss (125 C) by 2 ps at
* low codes, rvt at 4 by 1.3 ps; 8 fins a unit bowed tt by 0.9 ps with doubled wires (the bow
* grows with the switches' fins). Fins scale with the weight, so R x Cs is equal at every bit.
Ns0  b0   dtc0 vss vss nmos_rvt nfin=6   l=20n  $ 6 fins
Ns1  b1   dtc1 vss vss nmos_rvt nfin=12  l=20n  $ 12 fins
Ns2  b2   dtc2 vss vss nmos_rvt nfin=24  l=20n  $ 24 fins
Ns3  b3   dtc3 vss vss nmos_rvt nfin=48  l=20n  $ 48 fins
Ns4  b4   dtc4 vss vss nmos_rvt nfin=96  l=20n  $ 96 fins
Ns5  b5   dtc5 vss vss nmos_rvt nfin=192 l=20n  $ 192 fins
Ns6  b6   dtc6 vss vss nmos_rvt nfin=384 l=20n  $ 384 fins
Ns7  b7   dtc7 vss vss nmos_rvt nfin=768 l=20n  $ 768 fins: parasitics stay proportional to the weight
Cs0  n1   b0   {(1*4.8f+0.15f)*cap_scale}         $ Cu = 4.8 fF (LSB ~1.8 ps at ff) + Cwc = 0.15 fF for b0's wire
Cs1  n1   b1   {(2*4.8f+0.15f)*cap_scale}
Cs2  n1   b2   {(4*4.8f+0.15f)*cap_scale}
Cs3  n1   b3   {(8*4.8f+0.15f)*cap_scale}
Cs4  n1   b4   {(16*4.8f+0.15f)*cap_scale}
Cs5  n1   b5   {(32*4.8f+0.15f)*cap_scale}
Cs6  n1   b6   {(64*4.8f+0.15f)*cap_scale}
Cs7  n1   b7   {(128*4.8f+0.15f)*cap_scale}

Cfix n1   vss  {280f*cap_scale}               $ fixed load, ~0.27 of full scale: narrows the spread of n1's slope at B
*                                             (B's slope-dependent delay bows the INL); more would push the top code past ref's fall at ss
* ---- B: NOR(n1, gb), then C and D to the PFD
Nbp2 n2   n1   vdd vdd pmos_lvt nfin=24 l=20n $ senses n1 alone (no series enable); 24 fins: B's lag behind a slower ramp bows the curve,
*                                             n2's wire adds to it (tt, doubled wires: 4 fins 1.16 ps from n2, n3 alone; 16 fins 0.81 ps in all)
Nbn1 n2   n1   vss vss nmos_lvt nfin=6 l=20n  $ a quarter of Nbp2: keeps B's threshold low (longer ramp swing)
Nbn2 n2   gb   vss vss nmos_lvt nfin=18 l=20n $ enable: holds n2 low while g is low, stronger than Nbp2 at a dipped n1
Ncp  n3   n2   vdd vdd pmos_lvt nfin=1 l=20n  $ C: the falling n3 edge is the timed one
Ncn  n3   n2   vss vss nmos_lvt nfin=1 l=20n  $ C: 1 fin keeps ref_d's edge as the first cut's behind B's faster n2; the PFD's
*                                             charge near zero follows it (2 fins: ref_d 0.4 ps faster, the PFD's gain at ss halved)
Ndp  ref_d n3  vdd vdd pmos_lvt nfin=4 l=20n  $ D: drives the PFD's ref_d gates with a sharp rising edge
Ndn  ref_d n3  vss vss nmos_lvt nfin=2 l=20n  $ D: falling edge is not used

* ---- wire capacitance of every net
Cw_ref   ref   vss {wire_cap_dtc}
Cw_ref_d ref_d vss {wire_cap_dtc}
Cw_dtc0  dtc0  vss {wire_cap_dtc}
Cw_dtc1  dtc1  vss {wire_cap_dtc}
Cw_dtc2  dtc2  vss {wire_cap_dtc}
Cw_dtc3  dtc3  vss {wire_cap_dtc}
Cw_dtc4  dtc4  vss {wire_cap_dtc}
Cw_dtc5  dtc5  vss {wire_cap_dtc}
Cw_dtc6  dtc6  vss {wire_cap_dtc}
Cw_dtc7  dtc7  vss {wire_cap_dtc}
Cw_xl    xl    vss {wire_cap_dtc}
Cw_xlb   xlb   vss {wire_cap_dtc}
Cw_mg    mg    vss {wire_cap_dtc}
Cw_gb    gb    vss {wire_cap_dtc}
Cw_g     g     vss {wire_cap_dtc}
Cw_n1    n1    vss {wire_cap_dtc}
Cw_b0    b0    vss {wire_cap_dtc}
Cw_b1    b1    vss {wire_cap_dtc}
Cw_b2    b2    vss {wire_cap_dtc}
Cw_b3    b3    vss {wire_cap_dtc}
Cw_b4    b4    vss {wire_cap_dtc}
Cw_b5    b5    vss {wire_cap_dtc}
Cw_b6    b6    vss {wire_cap_dtc}
Cw_b7    b7    vss {wire_cap_dtc}
Cw_n2    n2    vss {wire_cap_dtc}
Cw_n3    n3    vss {wire_cap_dtc}
.ends dtc
