* div23 -- one 2/3 cell of the multi-modulus divider (Vaucher's division of labour: a
* prescaler part that swallows one ckin cycle, an end-of-cycle part that passes the modulus
* signal back), built as two true-single-phase flip-flops on the rising edge of ckin.
* First cut.  30 devices.
*
*   F (prescaler):    q+ = NOR(q, mo AND p).  q toggles every ckin cycle; when mo AND p is
*                     high at a rising edge while q is low, q stays low one cycle more, so
*                     that output cycle lasts three ckin cycles.  ckout = q, buffered.
*   M (end of cycle): mo+ = modin AND q.  mo (the net modout) is high for exactly one ckin
*                     cycle, from the edge where q falls in the one output cycle during which
*                     modin is high; F uses it at the next edge, the previous cell as modin.
*
* Where p is sampled: only at the rising ckin edge that ENDS the mo pulse (F's first stage is
* open while ckin is low, and mo gates p).  While mo is low p reaches no node that is
* sampled; while ckin is high F's first stage can only fall, after F has evaluated.  In a
* chain of three cells all three decide at the same ck2 edge (timing against fb: mmd.sp).
*
* Each flip-flop is the nine-transistor TSPC structure with the logic merged into stage 1:
*   stage 1: complex gate, pull-up gated by ckin (transparent while ckin is low); the clock
*            PMOS sits next to the output node so the stack cannot share charge onto it
*   stage 2: precharged high while ckin is low, evaluates on the rising edge
*   stage 3: clocked inverter; q and mob hold dynamically while ckin is low
* M's stage 1 is a NAND, so M delivers mob and one static inverter makes mo: the chain needs a
* non-inverting path from modin to modout and a three-stage TSPC flop inverts.  q drives the
* next cell through two inverters (the next clock sees a driven net, and fb is a driven net).
* lvt throughout: the chain passes the divider bench at its 28 GHz input limit at ss, so
* speed is plentiful; slvt was tried first and lost its dynamic nodes at ss, 125 C, below a
* 2 GHz divider input (cell 3 holds for up to 2 ns).  Stage-2 evaluate devices must not be slvt
* (a1 floats low while ckin is high and coupling lifts it by up to ~0.2 V).  L = 20n.
.subckt div23 ckin ckout modin modout p vdd vss
* ---- F, stage 1: a1 = NOR(q, mo AND p) while ckin is low
Nfp1 fy1 q      vdd vdd pmos_lvt nfin=3 l=20n $ q PMOS at the rail, top of a 3-high stack: 3 fins
Nfp2 fy2 modout fy1 vdd pmos_lvt nfin=3 l=20n $ mo and p PMOS in parallel (either low lets a1 rise)
Nfp3 fy2 p      fy1 vdd pmos_lvt nfin=3 l=20n $   same size as its partner
Nfp4 a1  ckin   fy2 vdd pmos_lvt nfin=3 l=20n $ clock PMOS next to a1: keeps the stack's charge off a1
Nfn1 a1  q      vss vss nmos_lvt nfin=2 l=20n $ q pulls a1 low alone: 2 fins
Nfn2 a1  p      fy3 vss nmos_lvt nfin=2 l=20n $ mo AND p pull a1 low (the swallow): 2 fins each;
Nfn3 fy3 modout vss vss nmos_lvt nfin=2 l=20n $   mo at the foot, as mo rises just when a1 starts to float
* ---- F, stage 2: b1 precharged while ckin is low, discharged on the rising edge if a1 is high
Nfp5 b1  ckin vdd vdd pmos_lvt nfin=2 l=20n   $ precharge: a whole half period to do it
Nfn4 b1  a1   fy4 vss nmos_lvt nfin=3 l=20n   $ evaluate, the critical delay after the edge: 3 fins
Nfn5 fy4 ckin vss vss nmos_lvt nfin=3 l=20n   $ clock foot, like its partner
* ---- F, stage 3: q
Nfp6 q   b1   vdd vdd pmos_lvt nfin=3 l=20n   $ q rising starts fb's edge in cell 3: 3 fins
Nfn6 q   ckin fy5 vss nmos_lvt nfin=3 l=20n   $ clocked pull-down, stacked: 3 fins
Nfn7 fy5 b1   vss vss nmos_lvt nfin=3 l=20n   $ data pull-down, stacked: 3 fins
* ---- M, stage 1: a2 = NAND(modin, q) while ckin is low
Nmp1 my1 modin vdd vdd pmos_lvt nfin=2 l=20n  $ modin and q PMOS in parallel at the rail
Nmp2 my1 q     vdd vdd pmos_lvt nfin=2 l=20n  $   (a2 has a whole ckin cycle to settle: 2 fins)
Nmp3 a2  ckin  my1 vdd pmos_lvt nfin=2 l=20n  $ clock PMOS next to a2 (charge sharing, as in F)
Nmn1 a2  modin my2 vss nmos_lvt nfin=2 l=20n  $ series NMOS pair
Nmn2 my2 q     vss vss nmos_lvt nfin=2 l=20n  $
* ---- M, stage 2
Nmp4 b2  ckin vdd vdd pmos_lvt nfin=2 l=20n   $ precharge
Nmn3 b2  a2   my3 vss nmos_lvt nfin=2 l=20n   $ evaluate
Nmn4 my3 ckin vss vss nmos_lvt nfin=2 l=20n   $ clock foot
* ---- M, stage 3: mob
Nmp5 mob b2   vdd vdd pmos_lvt nfin=2 l=20n   $ light load: one inverter
Nmn5 mob ckin my4 vss nmos_lvt nfin=2 l=20n   $ clocked pull-down
Nmn6 my4 b2   vss vss nmos_lvt nfin=2 l=20n   $
* ---- modout = NOT mob: drives this cell's F (2 pairs) and the previous cell's M (1 pair)
Nip1 modout mob vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: about 10 fins of gate load
Nin1 modout mob vss vss nmos_lvt nfin=2 l=20n $
* ---- ckout buffer: two static inverters from q
Nbp1 qb    q  vdd vdd pmos_lvt nfin=2 l=20n   $ first inverter: light, one pair of gates
Nbn1 qb    q  vss vss nmos_lvt nfin=2 l=20n   $
Nbp2 ckout qb vdd vdd pmos_lvt nfin=4 l=20n   $ drives the next cell's clock, about 20 fins, or fb
Nbn2 ckout qb vss vss nmos_lvt nfin=3 l=20n   $ NMOS 3 fins for rise about equal to fall
* wire load of every signal net
Cw_ckin   ckin   vss {wire_cap}
Cw_ckout  ckout  vss {wire_cap}
Cw_modin  modin  vss {wire_cap}
Cw_modout modout vss {wire_cap}
Cw_p      p      vss {wire_cap}
Cw_q   q   vss {wire_cap}
Cw_qb  qb  vss {wire_cap}
Cw_a1  a1  vss {wire_cap}
Cw_b1  b1  vss {wire_cap}
Cw_a2  a2  vss {wire_cap}
Cw_b2  b2  vss {wire_cap}
Cw_mob mob vss {wire_cap}
Cw_fy1 fy1 vss {wire_cap}
Cw_fy2 fy2 vss {wire_cap}
Cw_fy3 fy3 vss {wire_cap}
Cw_fy4 fy4 vss {wire_cap}
Cw_fy5 fy5 vss {wire_cap}
Cw_my1 my1 vss {wire_cap}
Cw_my2 my2 vss {wire_cap}
Cw_my3 my3 vss {wire_cap}
Cw_my4 my4 vss {wire_cap}
.ends div23
