* outbuf: output buffer, two inverters from ck to clkout (non-inverting), rail to rail
* into 20 fF. First cut (pre-layout, ASAP7 predictive models); checked in benches/ring.sp.
*
* Ports: ck clkout vdd vss
.subckt outbuf ck clkout vdd vss
Nb1n ob ck vss vss nmos_lvt nfin=6 l=20n         $ small input: loads ck lightly (the ring's 6-fin restorer drives it)
Nb1p ob ck vdd vdd pmos_lvt nfin=6 l=20n         $ equal to the NMOS: balanced edges at vdd/2
Nb2n clkout ob vss vss nmos_lvt nfin=24 l=20n    $ fan-out 4; 16 fins reached only 93 % of vdd at ss 125 C, 8.8 GHz
Nb2p clkout ob vdd vdd pmos_lvt nfin=24 l=20n    $ as the NMOS
Cw_ck ck vss {wire_cap}
Cw_ob ob vss {wire_cap}
Cw_clkout clkout vss {wire_cap}
.ends outbuf
