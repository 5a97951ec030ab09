* lockwin: the lock-window detector. Pre-layout.
*
* Flags each reference cycle whose UP or DN pulse is wider than the window, one level a cycle,
* every cycle decided afresh.
* Pulse: pb = NOR(up, dn) falls at once when either pulse starts; pt = NOT pb rises slowly
* through a single weak pull-up and falls at once when the pulse ends, so pt only reaches the
* set device's threshold when the pulse outlasts the window. The window is a gate delay plus
* a ramp of one device's current into its load, so it follows the PFD's own delays over the
* corners.
* Flag: g is set low by pt and reset high by a weak pull-up while fb is low; the set device
* outweighs the reset, so a pulse that starts before fb rises (ref_d leading) is still
* counted. g has a weak half keeper through gb while fb is high.
* Output: a transmission gate passes gb (driven by g's inverter, so the latch never shares
* charge with g) to outwin while fb is high; a clocked keeper holds outwin while fb is low,
* so outwin is one level from fb's fall to the next fb rise. Reset starts as fb falls, but
* through a weak device: g moves only after the gate has closed.
* Every node is driven or statically held at the operating point.
* Devices: 21.
.subckt lockwin up dn fb outwin vdd vss

* ---- clock
Npf   fbn  fb    vdd vdd pmos_lvt nfin=1 l=20n   $ fb inverter: clocks the latch; minimum
Nnf   fbn  fb    vss vss nmos_lvt nfin=1 l=20n   $ fb inverter, minimum

* ---- pulse and window
Npn1  mn   up    vdd vdd pmos_lvt nfin=2 l=20n   $ NOR series pull-up, 2 fins: pb back high soon after the pulse ends
Npn2  pb   dn    mn  vdd pmos_lvt nfin=2 l=20n   $ NOR series pull-up
Nnn1  pb   up    vss vss nmos_lvt nfin=1 l=20n   $ NOR pull-down: starts the window at UP's rise
Nnn2  pb   dn    vss vss nmos_lvt nfin=1 l=20n   $ NOR pull-down, matched for DN
Npt   pt   pb    vdd vdd pmos_lvt nfin=1 l=20n   $ the window's ramp: one weak fin charging pt and Nset's gate
Nnt   pt   pb    vss vss nmos_lvt nfin=2 l=20n   $ ends the ramp at once when the pulse ends

* ---- flag
Nset  g    pt    vss vss nmos_lvt nfin=3 l=20n   $ sets the flag; 3 fins: outweighs reset and keeper, so UP before fb rises counts too
Nrst  g    fb    vdd vdd pmos_rvt nfin=1 l=40n   $ reset while fb is low; weak, slow: the latch has closed before g moves
Ngp   gb   g     vdd vdd pmos_lvt nfin=1 l=20n   $ g inverter, minimum
Ngn   gb   g     vss vss nmos_lvt nfin=1 l=20n   $ g inverter, minimum
Nkg   g    gb    vdd vdd pmos_rvt nfin=1 l=40n   $ half keeper of a clear g while fb is high; weak, so the window stays the ramp's

* ---- output latch: transmission gate gb -> outwin while fb is high, clocked keeper while fb is low
Ntn   outwin fb  gb  vss nmos_lvt nfin=1 l=20n   $ transmission gate, open while fb is high
Ntp   outwin fbn gb  vdd pmos_lvt nfin=1 l=20n   $ transmission gate
Nop   ob   outwin vdd vdd pmos_lvt nfin=1 l=20n  $ keeper's inverter, minimum
Nno   ob   outwin vss vss nmos_lvt nfin=1 l=20n  $ keeper's inverter, minimum
Nkp1  kp   ob    vdd vdd pmos_lvt nfin=1 l=20n   $ clocked keeper ob -> outwin: static storage while fb is low
Nkp2  outwin fb  kp  vdd pmos_lvt nfin=1 l=20n   $ clocked keeper, off while fb is high (no fight with the gate)
Nkn2  outwin fbn kn  vss nmos_lvt nfin=1 l=20n   $ clocked keeper
Nkn1  kn   ob    vss vss nmos_lvt nfin=1 l=20n   $ clocked keeper

* ---- wire load on every net
Cw_up     up     vss {wire_cap}
Cw_dn     dn     vss {wire_cap}
Cw_fb     fb     vss {wire_cap}
Cw_outwin outwin vss {wire_cap}
Cw_fbn    fbn    vss {wire_cap}
Cw_mn     mn     vss {wire_cap}
Cw_pb     pb     vss {wire_cap}
Cw_pt     pt     vss {wire_cap}
Cw_g      g      vss {wire_cap}
Cw_gb     gb     vss {wire_cap}
Cw_ob     ob     vss {wire_cap}
Cw_kp     kp     vss {wire_cap}
Cw_kn     kn     vss {wire_cap}
.ends lockwin
