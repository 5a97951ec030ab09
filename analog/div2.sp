* div2 -- TSPC divide-by-2 ahead of the MMD (ck up to 8 GHz at ss).
* First cut. A nine-transistor true-single-phase flip-flop (Yuan-Svensson) whose inverting
* output qn is fed back to its own data input, so it toggles on every rising edge of ck; one
* static inverter drives ck2, so that the first 2/3 cell sees a driven clock rather than the
* flop's dynamic node.  11 devices.
*   stage 1 (s1): clocked inverter of qn, transparent while ck is low; the clock PMOS sits
*                 next to s1 so the stack's stored charge cannot reach s1 while ck is high
*   stage 2 (s2): precharged high while ck is low, discharged on the rising edge if s1 is high
*   stage 3 (qn): clocked inverter of s2, pulled low only while ck is high; holds while ck is low
* lvt throughout: the flop needs three stage delays per half period, far inside 62 ps at
* 8 GHz even at ss (the divider bench passes at its 28 GHz limit); lvt rather than slvt keeps
* leakage off the dynamic nodes at 125 C.  L = 20n: speed, and the divider's own noise is
* small beside the ring's.
.subckt div2 ck ck2 vdd vss
* stage 1
Nmp1 x1 qn vdd vdd pmos_lvt nfin=3 l=20n  $ data PMOS at the rail, 3 fins: stacked with the clock PMOS
Nmp2 s1 ck x1  vdd pmos_lvt nfin=3 l=20n  $ ck low lets s1 rise; next to s1 against charge sharing
Nmn1 s1 qn vss vss nmos_lvt nfin=2 l=20n  $ data NMOS, alone: 2 fins
* stage 2: evaluation is the critical path after the ck edge
Nmp3 s2 ck vdd vdd pmos_lvt nfin=2 l=20n  $ precharge while ck low; a full half period to do it
Nmn2 s2 s1 x2  vss nmos_lvt nfin=3 l=20n  $ evaluate, stacked: 3 fins
Nmn3 x2 ck vss vss nmos_lvt nfin=3 l=20n  $ clock foot, 3 fins like its partner
* stage 3: drives qn (feedback plus the output inverter)
Nmp4 qn s2 vdd vdd pmos_lvt nfin=3 l=20n  $ pulls qn high after s2 discharges
Nmn4 qn ck x3  vss nmos_lvt nfin=3 l=20n  $ clocked pull-down, stacked: 3 fins
Nmn5 x3 s2 vss vss nmos_lvt nfin=3 l=20n  $ data pull-down, stacked: 3 fins
* output inverter: drives ck2 into the first 2/3 cell (about 20 fins of gates)
Nmp6 ck2 qn vdd vdd pmos_lvt nfin=3 l=20n  $ PMOS 3 fins for rise about equal to fall
Nmn6 ck2 qn vss vss nmos_lvt nfin=2 l=20n  $ NMOS 2 fins
* wire load of every signal net
Cw_ck  ck  vss {wire_cap}
Cw_ck2 ck2 vss {wire_cap}
Cw_s1  s1  vss {wire_cap}
Cw_s2  s2  vss {wire_cap}
Cw_qn  qn  vss {wire_cap}
Cw_x1  x1  vss {wire_cap}
Cw_x2  x2  vss {wire_cap}
Cw_x3  x3  vss {wire_cap}
.ends div2
