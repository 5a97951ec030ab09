* dtc bench: delay of the DTC for every code 0..255, and its INL against a straight line.
* One transient, one reference cycle a code; delay = ref rising to ref_d rising (vdd/2).
* Short steps only where the DTC switches: a short first run finds the delays, and breakpoints
* (Vstp) fill windows round ref's rise, ref_d's rise and the restore (design notes, DTC).
* Signoff supplies the models, .temp, the corner's .params and the library cells.
.csparam vsup={vdd}

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ref: 312.5 MHz, full swing, 20 ps edges; rising edge m at 1.01 ns + m*3.2 ns. Edges m = 0..2
* warm the DTC up at code 0 (the floating bottom plates settle); edge m = n + 3 is timed with
* code n.
Vref ref 0 PULSE(0 {vdd} 1n 20p 20p 1.58n 3.2n)

* code bits: a binary counter of pulse sources; code n holds for ref edge n + 3 and changes
* to n + 1 at 1.7 ns after that edge (20 ps edges; bit k is skewed by 2k ps, which also keeps
* the sources' breakpoints apart). The first run holds them at code 0, then 255.
V0 dtc0 0 PULSE(0 {vdd} {1*3.2n+9.1n+0p}   20p 20p {1*3.2n-20p}   {2*3.2n})
V1 dtc1 0 PULSE(0 {vdd} {2*3.2n+9.1n+2p}   20p 20p {2*3.2n-20p}   {4*3.2n})
V2 dtc2 0 PULSE(0 {vdd} {4*3.2n+9.1n+4p}   20p 20p {4*3.2n-20p}   {8*3.2n})
V3 dtc3 0 PULSE(0 {vdd} {8*3.2n+9.1n+6p}   20p 20p {8*3.2n-20p}   {16*3.2n})
V4 dtc4 0 PULSE(0 {vdd} {16*3.2n+9.1n+8p}  20p 20p {16*3.2n-20p}  {32*3.2n})
V5 dtc5 0 PULSE(0 {vdd} {32*3.2n+9.1n+10p}  20p 20p {32*3.2n-20p}  {64*3.2n})
V6 dtc6 0 PULSE(0 {vdd} {64*3.2n+9.1n+12p}  20p 20p {64*3.2n-20p}  {128*3.2n})
V7 dtc7 0 PULSE(0 {vdd} {128*3.2n+9.1n+14p} 20p 20p {128*3.2n-20p} {256*3.2n})

Xdtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd vss dtc

* load: the PFD's ref_d input (1 + 1 PMOS fins and 3 NMOS fins of gate) and the route to it,
* 0.5 fF at the nominal wire load and scaled with it (doubled with wire_cap_dtc)
Nlp  lo ref_d vdd vdd pmos_lvt nfin=2 l=20n
Nln  lo ref_d vss vss nmos_lvt nfin=3 l=20n
Clo  lo    0 {wire_cap_pfd}
Cwp  ref_d 0 {wire_cap_pfd}   $ the PFD's own wire on its ref_d port
Cld  ref_d 0 {0.5f*wire_cap_dtc/1.5e-16}

* breakpoints only, no load: its corners are written by the control block
Vstp stp 0 pwl(0 0 1n 0)

.control
save v(ref) v(ref_d) v(xdtc.gb) v(vdd) i(Vdd)
* steps: at most 40 ps between the windows; in them a breakpoint every 4 ps (ngspice restarts
* from a tenth of the gap at each, so 0.4-1.6 ps steps), and every 10 ps in the restore's,
* which only has to converge. Windows: ref's rise -10..+60 ps; ref_d's expected rise -100..+40
* ps; gb's expected rise (the restore) -40..+120 ps.
let tmax = 40e-12
let h = 4e-12
let w1a = 10e-12
let w1b = 60e-12
let w2a = 100e-12
let w2b = 40e-12
let w3a = 40e-12
let w3b = 120e-12
let h3 = 10e-12
let tref = 3.2e-9
let t0 = 1.01e-9

* ---- first run: code 0 for ref edges 0..3 (as the main run), then 255 for edges 4 and 5;
* ref_d's and gb's rises (vdd/2) from each edge: edges 0..2 and 3 (code 0), 5 (code 255)
let pq = vector(7)
let pq[1] = vsup
let pq[3] = 20e-12
let pq[4] = 20e-12
let pq[5] = 100e-9
let pq[6] = 200e-9
let pq[2] = 12.3e-9
alter @v0[pulse] = pq
let pq[2] = 12.302e-9
alter @v1[pulse] = pq
let pq[2] = 12.304e-9
alter @v2[pulse] = pq
let pq[2] = 12.306e-9
alter @v3[pulse] = pq
let pq[2] = 12.308e-9
alter @v4[pulse] = pq
let pq[2] = 12.31e-9
alter @v5[pulse] = pq
let pq[2] = 12.312e-9
alter @v6[pulse] = pq
let pq[2] = 12.314e-9
alter @v7[pulse] = pq
tran 2p 20.2n 0 2p
let vh = v(vdd)[0]/2
let dr = vector(6)
let dg = vector(6)
let k = 0
while k < 6
  let r = k + 1
  let tr = -1
  let tg = -1
  meas tran tr WHEN v(ref_d)=$&vh RISE=$&r
  meas tran tg WHEN v(xdtc.gb)=$&vh RISE=$&r
  let dr[k] = tr - t0 - k*tref
  let dg[k] = tg - t0 - k*tref
  let k = k + 1
end
let pbad = 0
let k = 0
while k < 6
  if (dr[k] le 0) | (dr[k] ge tref) | (dg[k] le dr[k]) | (dg[k] ge tref)
    let pbad = pbad + 1
  end
  let k = k + 1
end
set pbad = $&pbad
let sr = (dr[5] - dr[3])/255
let sg = (dg[5] - dg[3])/255

* ---- the code counter back (as in the netlist above)
let pp = vector(7)
let pp[1] = vsup
let pp[3] = 20e-12
let pp[4] = 20e-12
let pp[2] = tref + 9.1e-9
let pp[5] = tref - 20e-12
let pp[6] = 2*tref
alter @v0[pulse] = pp
let pp[2] = 2*tref + 9.1e-9 + 2e-12
let pp[5] = 2*tref - 20e-12
let pp[6] = 4*tref
alter @v1[pulse] = pp
let pp[2] = 4*tref + 9.1e-9 + 4e-12
let pp[5] = 4*tref - 20e-12
let pp[6] = 8*tref
alter @v2[pulse] = pp
let pp[2] = 8*tref + 9.1e-9 + 6e-12
let pp[5] = 8*tref - 20e-12
let pp[6] = 16*tref
alter @v3[pulse] = pp
let pp[2] = 16*tref + 9.1e-9 + 8e-12
let pp[5] = 16*tref - 20e-12
let pp[6] = 32*tref
alter @v4[pulse] = pp
let pp[2] = 32*tref + 9.1e-9 + 10e-12
let pp[5] = 32*tref - 20e-12
let pp[6] = 64*tref
alter @v5[pulse] = pp
let pp[2] = 64*tref + 9.1e-9 + 12e-12
let pp[5] = 64*tref - 20e-12
let pp[6] = 128*tref
alter @v6[pulse] = pp
let pp[2] = 128*tref + 9.1e-9 + 14e-12
let pp[5] = 128*tref - 20e-12
let pp[6] = 256*tref
alter @v7[pulse] = pp

* ---- the windows' breakpoints, cycle m = 0..258 (code max(m-3, 0)): the expected rises are
* the first run's for edges 0..2, and a line through codes 0 and 255 after. Each window's grid
* sits half a picosecond off the whole picoseconds from ref's edge, so that no breakpoint falls
* on a source's corner (two breakpoints a rounding error apart stopped a run).
let n1 = floor((w1a + w1b)/h) + 1
let n2 = floor((w2a + w2b)/h) + 1
let n3 = floor((w3a + w3b)/h3) + 1
let nw = n1 + n2 + n3
let e = vector(2*259*nw)
let q = floor(e/2)
let m = floor(q/nw)
let j = q - m*nw
let s2 = j ge n1
let s3 = j ge (n1 + n2)
let s1 = 1 - s2
let s2 = s2 - s3
let cd = (m - 3 + abs(m - 3))/2
let mi = m lt 3
let er = (m eq 0)*dr[0] + (m eq 1)*dr[1] + (m eq 2)*dr[2] + (1 - mi)*(dr[3] + cd*sr)
let eg = (m eq 0)*dg[0] + (m eq 1)*dg[1] + (m eq 2)*dg[2] + (1 - mi)*(dg[3] + cd*sg)
let tw1 = floor(-w1a*1e12)*1e-12 + j*h
let tw2 = floor((er - w2a)*1e12)*1e-12 + (j - n1)*h
let tw3 = floor((eg - w3a)*1e12)*1e-12 + (j - n1 - n2)*h3
let tw = t0 + m*tref + 0.5e-12 + s1*tw1 + s2*tw2 + s3*tw3
let par = e - 2*q
let pw = (1 - par)*tw + par*(q - 2*floor(q/2))
alter @vstp[pwl] = pw

tran 2p 829.8n 0 $&tmax
let vh = v(vdd)[0]/2
let nc = 256
let d = vector(nc)
let k = 0
let bad = 0
while k < nc
  let r = k + 4
  meas tran dk TRIG v(ref) VAL=$&vh RISE=$&r TARG v(ref_d) VAL=$&vh RISE=$&r
  if (dk < 0) | (dk > 3.2e-9)
    let bad = bad + 1
  end
  let d[k] = dk*1e12
  let k = k + 1
end
* rising edges of ref_d over the whole run: one a reference cycle (259) unless a code change
* made a glitch
let a = v(ref_d) gt vh
let np = length(a)
let np1 = np - 1
let np2 = np - 2
let da = a[1,$&np1] - a[0,$&np2]
let extra_edges = mean(da gt 0.5)*length(da) - (nc + 3)
let x = vector(nc)
let xm = mean(x)
let dm = mean(d)
let slope = mean((x-xm)*(d-dm))/mean((x-xm)*(x-xm))
let res = d - dm - slope*(x-xm)
let range_ps = d[nc-1] - d[0]
let lsb_ps = range_ps/(nc-1)
let inl_ps = vecmax(abs(res))
let nm1 = nc - 1
let nm2 = nc - 2
let dd = d[1,$&nm1] - d[0,$&nm2]
let dnl_max_lsb = vecmax(abs(dd/lsb_ps - 1))
let nonmonotonic_codes = mean(dd le 0)*length(dd)
meas tran iavg AVG i(Vdd) FROM=10.61n TO=826.61n
let power_uw = -iavg*v(vdd)[0]*1e6
let delay0_ps = d[0]
let bad_cycles = bad
* no figures if the first run missed an edge or the transient stopped short
let nt1 = length(time) - 1
let tend = time[nt1]
let pbad = $pbad
if (pbad > 0) | (tend < 829.7e-9)
  echo "dtc: no figures: $&pbad edges missed in the first run, transient ended at $&tend s"
else
  print range_ps lsb_ps inl_ps dnl_max_lsb nonmonotonic_codes power_uw delay0_ps bad_cycles extra_edges
end
.endc
.end
