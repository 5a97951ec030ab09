* dtc: digital-to-time converter in the reference path. First cut, pre-layout.
*
* ref rises -> g rises -> stage A discharges n1 with a constant current into a load of
* Cfix plus eight binary capacitors Cs0..Cs7 whose bottom plates the code bits ground
* (bit high: the capacitor loads n1; bit low: its bottom plate floats and follows n1, so it
* adds only its small series parasitic). n1 crossing the threshold of B sets ref_d rising.
* Delay = C(code) * dV / I, linear in the code because every bit k is exactly 2^k copies of
* the bit-0 network (capacitor 2^k Cu and a switch of 2^k fins); the only part that is not
* proportional, the wire capacitance of each bottom-plate node, is met by Cwc added to each
* capacitor.
*
* Only the rising edge of ref_d is used. The ramp runs while g is high; g = ref OR ref_late,
* where ref_late is ref with its falling edge delayed by Td (X1 with Ctd): the ramp may run
* past the fall of ref (slow corner, top codes) and n1 is restored Td after ref falls.
* B is gated by gb: while n1 is high (g low), ref_d is held low whatever n1 does, so a
* capacitor switched in while n1 is high (charge sharing dips n1) cannot make an edge.
* Code changes: exact from the next edge on when they fall between ref_d rising and the
* restore of n1 (ref fall + Td), where the loop's changes come (shortly after fb). Earlier
* changes never add or drop an edge (bench runs at tt, 0<->255 and 127<->128 toggled at
* -1.2..+1.8 ns from ref), but misplace one edge: bits opened while n1 is high leave their
* bottom plate at 0 V, which dips below ground on the next ramp and loads it (up to +233 ps
* once); bits closed in the ramp's first part kick n1 down (edge early, up to ~-540 ps);
* changes in the last ~20 ps before ref_d move it by about 1 ps.
* Devices: 27.
* Ports: ref ref_d dtc0..dtc7 vdd vss.
.subckt dtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd vss

* ---- ref_late: ref with its falling edge delayed by Td (measured ~0.16 ns at ff, ~0.6 ns at ss)
Nx1p xl   ref  vdd vdd pmos_lvt nfin=1 l=40n  $ weak, long pull-up: sets Td with Ctd (slow rise of xl)
Nx1n xl   ref  vss vss nmos_lvt nfin=2 l=20n  $ fast reset of xl on ref rising
Ctd  xl   vss  {20f*cap_scale}                $ Td = Ctd*vdd/2 / I(Nx1p)
Nx2p xlb  xl   vdd vdd pmos_lvt nfin=1 l=20n  $ squares up the slow xl: xlb = ref_late
Nx2n xlb  xl   vss vss nmos_lvt nfin=1 l=20n  $ minimum; its edge only ends the ramp window

* ---- gb = NOR(ref, ref_late), g = NOT(gb): the ramp window
Ngp1 mg   xlb  vdd vdd pmos_lvt nfin=3 l=20n  $ NOR series pull-up, 3 fins: gb rises in time to restore n1
Ngp2 gb   ref  mg  vdd pmos_lvt nfin=3 l=20n  $ NOR series pull-up, ref side at the output
Ngn1 gb   ref  vss vss nmos_lvt nfin=4 l=20n  $ ref rising pulls gb down fast: start of the delay edge
Ngn2 gb   xlb  vss vss nmos_lvt nfin=1 l=20n  $ holds gb low from ref_late; not timing-critical
Ngip g    gb   vdd vdd pmos_lvt nfin=16 l=20n $ drives A's gates (67 fins) so the ramp starts within ~15 ps of ref
Ngin g    gb   vss vss nmos_lvt nfin=8 l=20n  $ g falling only restores n1

* ---- stage A: the ramp on n1
Nan  n1   g    vss vss nmos_lvt nfin=3 l=20n  $ ramp current (~0.2 mA at ff): 456 ps across the full-scale load at ff, 1.17 ns at ss
Nap  n1   g    vdd vdd pmos_lvt nfin=64 l=20n $ restore: 64 fins bring n1 back to vdd (to ~0.1 mV) within ~1 ns at ss at full scale; 48 left 1 mV (3.8 ps)

* ---- switched capacitor loads: bit k = 2^k copies of (Cu + Cwc, 1-fin switch)
Ns0  b0   dtc0 vss vss nmos_lvt nfin=1   l=20n  $ 1 fin: on-resistance x Cs is femtoseconds; fins scale with weight
Ns1  b1   dtc1 vss vss nmos_lvt nfin=2   l=20n  $ 2 fins
Ns2  b2   dtc2 vss vss nmos_lvt nfin=4   l=20n  $ 4 fins
Ns3  b3   dtc3 vss vss nmos_lvt nfin=8   l=20n  $ 8 fins
Ns4  b4   dtc4 vss vss nmos_lvt nfin=16  l=20n  $ 16 fins
Ns5  b5   dtc5 vss vss nmos_lvt nfin=32  l=20n  $ 32 fins
Ns6  b6   dtc6 vss vss nmos_lvt nfin=64  l=20n  $ 64 fins
Ns7  b7   dtc7 vss vss nmos_lvt nfin=128 l=20n  $ 128 fins: parasitics stay proportional to the weight
Cs0  n1   b0   {(1*1.2f+0.15f)*cap_scale}         $ Cu = 1.2 fF (LSB ~1.8 ps at ff) + Cwc = 0.15 fF for b0's wire
Cs1  n1   b1   {(2*1.2f+0.15f)*cap_scale}
Cs2  n1   b2   {(4*1.2f+0.15f)*cap_scale}
Cs3  n1   b3   {(8*1.2f+0.15f)*cap_scale}
Cs4  n1   b4   {(16*1.2f+0.15f)*cap_scale}
Cs5  n1   b5   {(32*1.2f+0.15f)*cap_scale}
Cs6  n1   b6   {(64*1.2f+0.15f)*cap_scale}
Cs7  n1   b7   {(128*1.2f+0.15f)*cap_scale}

Cfix n1   vss  {70f*cap_scale}                $ fixed load, ~0.27 of full scale: narrows the spread of n1's slope at B
*                                             (B's slope-dependent delay bows the INL; 70 fF takes it below 1 ps)
* ---- B: NOR(n1, gb), then C and D to the PFD
Nbp2 n2   n1   vdd vdd pmos_lvt nfin=4 l=20n  $ senses n1 alone (no series enable): 4 fins, so n2 snaps once n1 crosses
Nbn1 n2   n1   vss vss nmos_lvt nfin=1 l=20n  $ 1 fin: keeps B's threshold low (longer ramp swing)
Nbn2 n2   gb   vss vss nmos_lvt nfin=3 l=20n  $ enable: holds n2 low while g is low, stronger than Nbp2 at a dipped n1
Ncp  n3   n2   vdd vdd pmos_lvt nfin=1 l=20n  $ C: the falling n3 edge is the timed one
Ncn  n3   n2   vss vss nmos_lvt nfin=2 l=20n  $ C: 2 fins, sharp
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
