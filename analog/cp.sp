* cp: cascoded current-steering charge pump with replica loops, the band-search clamp and the
* gain step. First cut (pre-layout, predictive ASAP7 models); 60 transistors.
*
* Current: icp[7:0] x iu. The bias sources iu (0.5 uA) into the diode Mniu; a binary DAC of
* nfin-weighted mirrors (bit k: nfin 2^k) pulls icp*iu/4 out of node r2.
* Loop P: amplifier Mp1-4 sets the PMOS gate vp so that the PMOS replica Mpq (1:4 of the core,
* with a copy of the on switch) delivers exactly the DAC current with r2 held at vctrl. The
* PMOS source Mps therefore gives icp*iu at the actual vctrl, and the DAC's drains sit at the
* same voltage for every code (current linear in the code).
* Loop N: amplifier Ma1-4 sets the NMOS gate vn so that a 1:8 replica (Mpr from vp, Mnr from
* vn, with on-switch copies) balances with its node rep at vctrl: UP matches DN there.
* Steering: each source always conducts, into vctrl (up=1: Mns pulls icp*iu out of vctrl;
* dn=1: Mps pushes it in) or into the dump node, held at vctrl by the buffer Mb*, so a pulse
* a few ps wide sees no charge sharing (x and y stay put when the steering flips). The on
* switch is the cascode of its source (common gate when saturated); at 0.665 V there is no
* headroom for a separate cascode device inside the control window.
* Clamp (hold=1): the core sources are off at their gates (the DAC and both loops keep
* running, ready for release), the buffer's input is switched from vctrl to vbs and its output
* ties vctrl to vbs through dump (Mcl). kmid is not used inside the pump: hold alone sets the
* clamp at vbs.
* Gain step (hold=1, kstep=1): the PMOS core source is on at the trial code, the same device,
* DAC and loop P that pump DN in the loop, so iu and the DAC's mismatch cancel in the loop gain.
* Its current reaches vctrl, straight (dn=1) or from dump through Mcl (dn=0): whichever way the
* PFD steers it, it leaves vctrl only through Rcal (a copy of Rz scaled by res_scale) into kq,
* which the buffer holds at vbs (its feedback is taken at kq, so Mr's drop is inside the loop).
* So vctrl = vbs + icp*iu*Rcal: the step raises vctrl (lowers the frequency). The buffer's
* output bq reaches dump through Mdq only while kstep=0.
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu hold kmid kstep vbs
+ vctrl vdd vss

* ---- reference and DAC (pulls icp*iu/4 out of the replica node r2)
* diode for iu = 0.5 uA: 0.125 uA/fin, weak inversion; 4 fins so one DAC fin is iu/4
Nmniu iu iu vss vss nmos_lvt nfin=4 l=40n
* holdb for the core gate switches (minimum inverter, static)
Nmhi1 holdb hold vdd vdd pmos_lvt nfin=1 l=20n
Nmhi2 holdb hold vss vss nmos_lvt nfin=1 l=20n
* kstepb for the gain-step switches (minimum inverter, static)
Nmki1 kstepb kstep vdd vdd pmos_lvt nfin=1 l=20n
Nmki2 kstepb kstep vss vss nmos_lvt nfin=1 l=20n
* DAC bit k: nfin 2^k at the diode's density and length = 2^k * iu/4; the sum is icp*iu/4.
* Its drains sit at r2 = vctrl (loop P), the same voltage for every code: no code-dependent
* drain error (the first cut pulled from a PMOS diode at 0.40-0.59 V: +20 % at icp = 40)
Nmd0 d0 iu vss vss nmos_lvt nfin=1 l=40n
Nmd1 d1 iu vss vss nmos_lvt nfin=2 l=40n
Nmd2 d2 iu vss vss nmos_lvt nfin=4 l=40n
Nmd3 d3 iu vss vss nmos_lvt nfin=8 l=40n
Nmd4 d4 iu vss vss nmos_lvt nfin=16 l=40n
Nmd5 d5 iu vss vss nmos_lvt nfin=32 l=40n
Nmd6 d6 iu vss vss nmos_lvt nfin=64 l=40n
Nmd7 d7 iu vss vss nmos_lvt nfin=128 l=40n
* bit switches: rvt, because an off switch holds up to vctrl across it (slvt leaked ~0.8 uA
* from the off bits, 8 % of icp = 40); triode, nfin ~ bit current / 4 uA
Nms0 r2 icp0 d0 vss nmos_rvt nfin=1 l=20n
Nms1 r2 icp1 d1 vss nmos_rvt nfin=1 l=20n
Nms2 r2 icp2 d2 vss nmos_rvt nfin=1 l=20n
Nms3 r2 icp3 d3 vss nmos_rvt nfin=1 l=20n
Nms4 r2 icp4 d4 vss nmos_rvt nfin=2 l=20n
Nms5 r2 icp5 d5 vss nmos_rvt nfin=4 l=20n
Nms6 r2 icp6 d6 vss nmos_rvt nfin=8 l=20n
Nms7 r2 icp7 d7 vss nmos_rvt nfin=16 l=20n

* ---- loop P: the PMOS replica (1:4 of the core, with its on-switch copy) carries the DAC's
* current at r2 = vctrl, so the PMOS source delivers icp*iu at the actual vctrl
Nmpq yq vp vdd vdd pmos_lvt nfin=32 l=40n
Nmspq r2 vss yq vdd pmos_rvt nfin=6 l=20n
* NMOS-input amplifier, out vp = +A (r2 - vctrl); resistor tail needs no saturation headroom
Rtp tp vss {60k*res_scale}
Nmp1 pm r2 tp vss nmos_slvt nfin=4 l=40n
Nmp2 vp vctrl tp vss nmos_slvt nfin=4 l=40n
Nmp3 pm pm vdd vdd pmos_lvt nfin=2 l=40n
Nmp4 vp pm vdd vdd pmos_lvt nfin=2 l=40n
* dominant pole of loop P at vp; also the reservoir that recharges the core gate at release
Cvp vp vdd {2p*cap_scale}

* ---- steering core (icp*iu, <= 1 uA/fin in the sources)
* PMOS source: 4x the loop-P replica = icp*iu
Nmps y vpc vdd vdd pmos_lvt nfin=128 l=40n
* NMOS source: gate from loop N, same density as its replica
Nmns x vnc vss vss nmos_lvt nfin=128 l=40n
* hold: only the core's gates are switched off; the DAC and both loops keep running, so the
* pump is right again within ns of release (killing the reference made loops N and P slew
* back from the rails: UP was 2 % off for 210 ns after release at tt). Pass devices in
* triode (gate nodes, no dc current); the pull devices hold the core fully off.
Nmgn vnc holdb vn vss nmos_lvt nfin=1 l=20n
Nmgnh vnc hold vss vss nmos_lvt nfin=1 l=20n
Nmgp vpc hold vp vdd pmos_lvt nfin=1 l=20n
* gain step: the PMOS core's gate back on vp (kstep=1), and its pull-up opened
Nmgpk vpc kstepb vp vdd pmos_lvt nfin=1 l=20n
Nmgph vpc holdb gph vdd pmos_lvt nfin=1 l=20n
Nmgph2 gph kstep vdd vdd pmos_lvt nfin=1 l=20n
* switches: the off switch of a pair sees |Vgs| of only ~0.15-0.2 V near the window ends, with
* the on switch's drop across it. NMOS lvt nfin 16 (on-drop ~50 mV at 125 uA, ss). PMOS rvt
* nfin 24: lvt leaked 5 nA at the top of the window at icp = 250 (ss), rvt 0.7 nA
Nmsu vctrl up x vss nmos_lvt nfin=16 l=20n
Nmsub dump upb x vss nmos_lvt nfin=16 l=20n
Nmsd vctrl dnb y vdd pmos_rvt nfin=24 l=20n
Nmsdb dump dn y vdd pmos_rvt nfin=24 l=20n

* ---- loop N: a 1:8 replica (PMOS copy + NMOS) with on-switch copies; rep is forced to vctrl
Nmpr yr vp vdd vdd pmos_lvt nfin=16 l=40n
Nmspr rep vss yr vdd pmos_rvt nfin=3 l=20n
Nmsnr rep vdd xr vss nmos_lvt nfin=2 l=20n
Nmnr xr vn vss vss nmos_lvt nfin=16 l=40n
* PMOS-input amplifier, out vn = +A (rep - vctrl); works up to vctrl ~ vdd - 0.15 V
Rta vdd ta {60k*res_scale}
Nma1 am rep ta vdd pmos_slvt nfin=4 l=40n
Nma2 vn vctrl ta vdd pmos_slvt nfin=4 l=40n
Nma3 am am vss vss nmos_lvt nfin=2 l=40n
Nma4 vn am vss vss nmos_lvt nfin=2 l=40n
* dominant pole of loop N at vn
Cvn vn vss {2p*cap_scale}

* ---- dump buffer / clamp driver: two-stage unity-gain follower, out bq, feedback fbn.
* A one-stage 5T follower had a systematic offset that moved with the common mode (its
* mirror's drains sat at different voltages). Here the first stage's output sits at the PMOS
* gate voltage of its own mirror (it drives the gate of Mbo at about the same density), so the
* offset is small and nearly independent of the common mode.
* first stage: ~20 uA tail (resistor: works down to vctrl ~ 0.15 V); feedback on Mb1
Rtb tb vss {6k*res_scale}
Nmb1 bm fbn tb vss nmos_slvt nfin=8 l=40n
Nmb2 bo ca tb vss nmos_slvt nfin=8 l=40n
Nmb3 bm bm vdd vdd pmos_lvt nfin=8 l=40n
Nmb4 bo bm vdd vdd pmos_lvt nfin=8 l=40n
* second stage: PMOS common source at about the mirror's density (~230 uA at vbs), resistor
* load. In the gain step it also sinks the core current (12-35 uA at the table's codes): at
* 40 fins and 4 kOhm that halved Mbo's current and moved bo by 68 mV, a 3 mV offset at ss
* (3 % of the step); at ~7x the step current the offset moves by <= 0.5 mV
Nmbo bq bo vdd vdd pmos_lvt nfin=128 l=40n
Rbo bq vss {1.5k*res_scale}
* Miller compensation: unity gain ~16 MHz, below the output pole with the filter attached
Cbc bo bq {2p*cap_scale}
* bq to dump while kstep=0: transmission gate (dump spans the whole window)
Nmdqn bq kstepb dump vss nmos_slvt nfin=8 l=20n
Nmdqp bq kstep dump vdd pmos_slvt nfin=8 l=20n
* dump reservoir: a 10 ps, 125 uA pulse moves dump by ~1 mV
Cdump dump vss {1p*cap_scale}
* feedback select: dump (kstep=0; dump spans the window, PMOS passes it, a gate node) or kq
* (kstep=1; kq sits at vbs)
Nmf1 fbn kstep dump vdd pmos_slvt nfin=1 l=20n
Nmf2 fbn kstep kq vss nmos_slvt nfin=1 l=20n

* ---- clamp: buffer input select (capacitive node: one small pass device per level)
Nmc1 ca hold vctrl vdd pmos_slvt nfin=1 l=20n
Nmc2 ca hold vbs vss nmos_slvt nfin=1 l=20n
* output switch: slvt (lvt had Vgs - Vth ~ 0.05 V at ss and kOhms of Ron); off, it sees ~0 V
* (dump follows vctrl). In the gain step it carries the core current when the PFD steers it to
* dump: its ~0.6 kOhm at ss lowers the PMOS source's drop by ~16 mV there (-1 % of current).
Nmcl vctrl hold dump vss nmos_slvt nfin=32 l=20n
* ---- gain step: Rcal from vctrl to kq, kq to the buffer's output (kstep=1). Rcal = Rz/2:
* the step is 31-75 mV at icp 25-60, inside the window, and K = 167 counts over 4096 cycles
Rcal vctrl kq {2.5k*res_scale}
* carries up to ~70 uA (a trial at icp=128, ss) with Vgs ~ vdd - vbs; its drop is inside the
* loop (feedback at kq); off (kstep=0) it sees bq - vctrl ~ 0 V
Nmr bq kstep kq vss nmos_slvt nfin=8 l=20n

* ---- wire load on every signal net
Cw_up up vss {wire_cap}
Cw_upb upb vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_icp0 icp0 vss {wire_cap}
Cw_icp1 icp1 vss {wire_cap}
Cw_icp2 icp2 vss {wire_cap}
Cw_icp3 icp3 vss {wire_cap}
Cw_icp4 icp4 vss {wire_cap}
Cw_icp5 icp5 vss {wire_cap}
Cw_icp6 icp6 vss {wire_cap}
Cw_icp7 icp7 vss {wire_cap}
Cw_iu iu vss {wire_cap}
Cw_hold hold vss {wire_cap}
Cw_kmid kmid vss {wire_cap}
Cw_kstep kstep vss {wire_cap}
Cw_vbs vbs vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}
Cw_d0 d0 vss {wire_cap}
Cw_d1 d1 vss {wire_cap}
Cw_d2 d2 vss {wire_cap}
Cw_d3 d3 vss {wire_cap}
Cw_d4 d4 vss {wire_cap}
Cw_d5 d5 vss {wire_cap}
Cw_d6 d6 vss {wire_cap}
Cw_d7 d7 vss {wire_cap}
Cw_vp vp vss {wire_cap}
Cw_r2 r2 vss {wire_cap}
Cw_yq yq vss {wire_cap}
Cw_tp tp vss {wire_cap}
Cw_pm pm vss {wire_cap}
Cw_vn vn vss {wire_cap}
Cw_vnc vnc vss {wire_cap}
Cw_vpc vpc vss {wire_cap}
Cw_holdb holdb vss {wire_cap}
Cw_x x vss {wire_cap}
Cw_y y vss {wire_cap}
Cw_dump dump vss {wire_cap}
Cw_yr yr vss {wire_cap}
Cw_xr xr vss {wire_cap}
Cw_rep rep vss {wire_cap}
Cw_ta ta vss {wire_cap}
Cw_am am vss {wire_cap}
Cw_tb tb vss {wire_cap}
Cw_bm bm vss {wire_cap}
Cw_bo bo vss {wire_cap}
Cw_ca ca vss {wire_cap}
Cw_kstepb kstepb vss {wire_cap}
Cw_gph gph vss {wire_cap}
Cw_bq bq vss {wire_cap}
Cw_fbn fbn vss {wire_cap}
Cw_kq kq vss {wire_cap}
.ends cp
