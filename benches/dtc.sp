* dtc bench: delay of the DTC for every code 0..255, and its INL against a straight line.
* One transient, one reference cycle a code; delay = ref rising to ref_d rising (vdd/2).
* Signoff supplies the models, .temp, the corner's .params and the library cells.

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ref: 312.5 MHz, full swing, 20 ps edges; rising edge m at 1.01 ns + m*3.2 ns. Edges m = 0..2
* warm the DTC up at code 0 (the floating bottom plates settle); edge m = n + 3 is timed with
* code n.
Vref ref 0 PULSE(0 {vdd} 1n 20p 20p 1.58n 3.2n)

* code bits: a binary counter of pulse sources; code n holds for ref edge n + 3 and changes
* to n + 1 at 1.7 ns after that edge (20 ps edges; bit k is skewed by 2k ps, which also keeps
* the sources' breakpoints apart)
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

.control
save v(ref_d) v(vdd) i(Vdd)
* 2 ps at most: with 3 ps the delays moved by up to 0.13 ps after a straight-line fit, with 1 ps
* by 0.06 (design notes, "DTC")
tran 2p 829.8n 0 2p
let vh = v(vdd)[0]/2
let nc = 256
let d = vector(nc)
let k = 0
let bad = 0
while k < nc
  let r = k + 4
  meas tran tx WHEN v(ref_d)=$&vh RISE=$&r
  let t0 = 1.01e-9 + (k+3)*3.2e-9
  let dk = tx - t0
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
print range_ps lsb_ps inl_ps dnl_max_lsb nonmonotonic_codes power_uw delay0_ps bad_cycles extra_edges
.endc
.end
