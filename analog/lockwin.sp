* lockwin: the lock-window detector (the architecture, row lockwin; review finding R2).
* First cut, pre-layout.
*
* A pulse-width discriminator: node w is precharged while fb is low; in the pulse window
* (fb high) UP or DN discharges it through a weak device, so that w only passes the output
* inverter's threshold when a pulse is wider than the window (a full-swing pulse of about
* the window plus the PFD's own stretch). A transmission gate open while fb is high latches
* w at fb's fall; outwin = NOT w held from fb's fall to the next fb rise (one level a cycle).
* The window is a device-current-over-device-capacitance time, so it tracks the PFD's own
* gate delays over the corners.
* Second cut: wl is held by a clocked keeper while fb is low and w by a half keeper while fb
* is high, so that the -40 C operating point has a DC path on every node (the first cut failed
* there). Status: the window is still too narrow (4-6 ps against the 10-20 ps plan).
* Devices: 16.
.subckt lockwin up dn fb outwin vdd vss

Npc1  fbn  fb    vdd vdd pmos_lvt nfin=1 l=20n   $ fb inverter (clock for the gate and the precharge)
Nnc1  fbn  fb    vss vss nmos_lvt nfin=2 l=20n   $ fast fall: precharge released within a few ps of fb rise
Npc2  fbd  fbn   vdd vdd pmos_lvt nfin=2 l=20n   $ fast rise of fbd
Nnc2  fbd  fbn   vss vss nmos_rvt nfin=1 l=40n   $ slow fall: the gate has closed before w is precharged
Npw   w    fbd   vdd vdd pmos_lvt nfin=1 l=20n   $ precharge of w while fb low
Nwu   w    up    vss vss nmos_rvt nfin=1 l=40n   $ UP discharges w: rvt, long: weak, sets the window
Nwd   w    dn    vss vss nmos_rvt nfin=1 l=40n   $ DN discharges w: matched to Nwu
Ntn   wl   fb    w   vss nmos_lvt nfin=1 l=20n   $ transmission gate w -> wl, open while fb high
Ntp   wl   fbn   w   vdd pmos_lvt nfin=1 l=20n   $ transmission gate
Npo   outwin wl  vdd vdd pmos_lvt nfin=1 l=20n   $ output inverter: its threshold is the window's
Nno   outwin wl  vss vss nmos_lvt nfin=1 l=20n   $ output inverter
Nkw   w    outwin vdd vdd pmos_lvt nfin=1 l=20n  $ half keeper: holds w high while fb is high and no pulse came (a DC path); lost once outwin rises
Nkp1  kp   outwin vdd vdd pmos_lvt nfin=1 l=20n  $ clocked keeper outwin -> wl while fb is low (the gate is shut): static storage
Nkp2  wl   fb    kp  vdd pmos_lvt nfin=1 l=20n  $ clocked keeper, off while fb is high (no fight with the gate)
Nkn2  wl   fbn   kn  vss nmos_lvt nfin=1 l=20n  $ clocked keeper
Nkn1  kn   outwin vss vss nmos_lvt nfin=1 l=20n  $ clocked keeper

Cw_kp     kp     vss {wire_cap}
Cw_kn     kn     vss {wire_cap}
Cw_up     up     vss {wire_cap}
Cw_dn     dn     vss {wire_cap}
Cw_fb     fb     vss {wire_cap}
Cw_outwin outwin vss {wire_cap}
Cw_fbn    fbn    vss {wire_cap}
Cw_fbd    fbd    vss {wire_cap}
Cw_w      w      vss {wire_cap}
Cw_wl     wl     vss {wire_cap}
.ends lockwin
