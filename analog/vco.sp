* vco: three-stage current-starved ring oscillator with a 4-bit capacitor band.
* First cut (pre-layout, ASAP7 predictive models); figures from benches/ring.sp.
*
* Tuning: the ring runs from a virtual supply vr fed by two PMOS headers in parallel.
* Npf, gate at vbf (a fixed fraction of vdd from the low-impedance divider Rb1/Rb2), carries
* most of the current; Npv, gate at vctrl, adds the rest and fades out towards the top of the
* window (higher vctrl = lower frequency).
* Band: band[3:0] switches binary capacitors (1, 2, 4, 8 x 21 fF) onto each ring node;
* the base capacitance is the ring devices' own, so band 0 does not scale with cap_scale
* and the corner spread of the fastest band stays near 1.8:1. A higher code = more
* capacitance = lower frequency.
* Level restorer: the ring swings 0..vr (about 0.33-0.43 V); node a is AC-coupled into a
* self-biased inverter (Rf sets it at its own trip point), and a second inverter gives ck
* rail to rail.
*
* Ports: vctrl band0 band1 band2 band3 ck vdd vss
.subckt vco vctrl band0 band1 band2 band3 ck vdd vss

* ---- fixed bias of the header: vbf = 0.314*vdd (|Vgs| of Npf about 0.48 V, close to the
* point where its current hardly moves with temperature). A ratio, so res_scale cancels.
* Driven from about 500 ohm: Npf's gate-drain capacitance couples vr into vbf, and a slow pole
* there is a doublet inside the loop bandwidth; here the pole lies near 160 MHz.
Rb1 vdd vbf {1.6k*res_scale}           $ 502 ohm with Rb2: 2.9 nV/rtHz (Npf's own gate-referred: ~1.7); 0.21 mW
Rb2 vbf vss {732*res_scale}            $ sets the 0.314 ratio
Cbf vbf vdd {2p*cap_scale}             $ to vdd: holds Npf's Vgs against vr's ripple above the pole (160 MHz)

* ---- headers (L = 2x min against flicker; they set the oscillator's current)
Npf vr vbf vdd vdd pmos_lvt nfin=138 l=40n   $ fixed part: sets the band centres; sized so band 0 at vctrl = 0.2 V stays >= 8.3 GHz at ss and band 15 at the window top <= 4.75 GHz at ff
Npv vr vctrl vdd vdd pmos_slvt nfin=49 l=40n $ tuning part: slvt keeps it above threshold further up the window (flatter Kvco than lvt); 49 fins give a band span of ~1.25-1.35:1

* ---- ring (L = 2x min; the devices' own capacitance is the base load of every band)
Nn1 b a vss vss nmos_lvt nfin=896 l=40n      $ wide: about 1.0 mW at 7.5 GHz (tt) for low phase noise; holds vr near 0.35-0.45 V
Np1 b a vr vdd pmos_lvt nfin=896 l=40n       $ equal to the NMOS: both are driven from 0..vr
Nn2 c b vss vss nmos_lvt nfin=896 l=40n      $ as stage 1
Np2 c b vr vdd pmos_lvt nfin=896 l=40n       $ as stage 1
Nn3 a c vss vss nmos_lvt nfin=896 l=40n      $ as stage 1
Np3 a c vr vdd pmos_lvt nfin=896 l=40n       $ as stage 1

* ---- capacitor band: binary weights on each node, base = device capacitance (~50 fF-eq.)
* the fastest step (code 0 -> 1) is ~13 % at tt and ~17 % at ss; the spans (1.25-1.35:1) keep >= 30 % overlap
Ca0 a sa0 {21f*cap_scale}
Ca1 a sa1 {42f*cap_scale}
Ca2 a sa2 {84f*cap_scale}
Ca3 a sa3 {168f*cap_scale}
Cb0 b sb0 {21f*cap_scale}
Cb1 b sb1 {42f*cap_scale}
Cb2 b sb2 {84f*cap_scale}
Cb3 b sb3 {168f*cap_scale}
Cc0 c sc0 {21f*cap_scale}
Cc1 c sc1 {42f*cap_scale}
Cc2 c sc2 {84f*cap_scale}
Cc3 c sc3 {168f*cap_scale}
* switches: minimum L for low on-resistance; fins scale with the capacitor so R*C is the same for every bit (a few ps, estimated)
Nsa0 sa0 band0 vss vss nmos_lvt nfin=64 l=20n   $ bit 0 switch, 3 fins per fF
Nsa1 sa1 band1 vss vss nmos_lvt nfin=128 l=20n  $ bit 1
Nsa2 sa2 band2 vss vss nmos_lvt nfin=256 l=20n  $ bit 2
Nsa3 sa3 band3 vss vss nmos_lvt nfin=512 l=20n  $ bit 3
Nsb0 sb0 band0 vss vss nmos_lvt nfin=64 l=20n   $ bit 0
Nsb1 sb1 band1 vss vss nmos_lvt nfin=128 l=20n  $ bit 1
Nsb2 sb2 band2 vss vss nmos_lvt nfin=256 l=20n  $ bit 2
Nsb3 sb3 band3 vss vss nmos_lvt nfin=512 l=20n  $ bit 3
Nsc0 sc0 band0 vss vss nmos_lvt nfin=64 l=20n   $ bit 0
Nsc1 sc1 band1 vss vss nmos_lvt nfin=128 l=20n  $ bit 1
Nsc2 sc2 band2 vss vss nmos_lvt nfin=256 l=20n  $ bit 2
Nsc3 sc3 band3 vss vss nmos_lvt nfin=512 l=20n  $ bit 3

* ---- level restorer: AC coupling, self-biased inverter, output inverter
Ccp a ra {10f*cap_scale}                     $ 10x the inverter's input: passes ~90 % of the swing; loads node a by ~4 %
Rf ra rb {50k*res_scale}                     $ biases Nr1 at its trip point; high-pass at ~0.3 GHz
Nr1n rb ra vss vss nmos_lvt nfin=4 l=20n     $ min L: gain at 10 GHz matters more than flicker here
Nr1p rb ra vdd vdd pmos_lvt nfin=4 l=20n     $ equal to the NMOS: trip point near vdd/2
Nr2n ck rb vss vss nmos_lvt nfin=6 l=20n     $ drives ck: div2 (a few fins) and outbuf's input
Nr2p ck rb vdd vdd pmos_lvt nfin=6 l=20n     $ as the NMOS

* ---- wire capacitance of every signal net
Cw_vctrl vctrl vss {wire_cap}
Cw_band0 band0 vss {wire_cap}
Cw_band1 band1 vss {wire_cap}
Cw_band2 band2 vss {wire_cap}
Cw_band3 band3 vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_vbf vbf vss {wire_cap}
Cw_vr vr vss {wire_cap}
Cw_a a vss {wire_cap}
Cw_b b vss {wire_cap}
Cw_c c vss {wire_cap}
Cw_sa0 sa0 vss {wire_cap}
Cw_sa1 sa1 vss {wire_cap}
Cw_sa2 sa2 vss {wire_cap}
Cw_sa3 sa3 vss {wire_cap}
Cw_sb0 sb0 vss {wire_cap}
Cw_sb1 sb1 vss {wire_cap}
Cw_sb2 sb2 vss {wire_cap}
Cw_sb3 sb3 vss {wire_cap}
Cw_sc0 sc0 vss {wire_cap}
Cw_sc1 sc1 vss {wire_cap}
Cw_sc2 sc2 vss {wire_cap}
Cw_sc3 sc3 vss {wire_cap}
Cw_ra ra vss {wire_cap}
Cw_rb rb vss {wire_cap}
.ends vco
