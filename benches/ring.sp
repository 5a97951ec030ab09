* ring: the oscillator's range and band overlap, the ring loaded as in the loop.
* Each band 0..15 at vctrl = 0.20 V and vdd - 0.20 V, one transient each from the operating point;
* prints fmin_ghz, fmax_ghz, overlap_min_pct, vco_power_max_mw and failed_points (what each
* means and how the points are run: design notes, "Oscillator bias and the ring bench"), and
* "tune,band,vctrl,f_ghz" lines for benches/plot_ring.py. Signoff supplies the models, .temp,
* the .params and the cells vco, outbuf and div2.

.csparam vd = {vdd}

Vddv vddv 0 {vdd}
Vddb vddb 0 {vdd}
Vc vctrl 0 0.2
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0

Xv vctrl band0 band1 band2 band3 ck vddv 0 vco
Xb ck clkout vddb 0 outbuf
Xd ck ck2 vddb 0 div2
* the first 2/3 cell's clock inputs (8 gates, 19 fins) and the specification's 20 fF
Nl1 ld ck2 0 0 nmos_lvt nfin=10 l=20n
Nl2 ld ck2 vddb vddb pmos_lvt nfin=9 l=20n
Cw_ld ld 0 {wire_cap}
Cout clkout 0 20f

* start-up kick: ring node a held low at the operating point, then released; div2's
* feedback node set, as TSPC's dynamic nodes have no unique DC solution
.ic v(xv.a)=0 v(xd.qn)={vdd}
.save v(ck) i(vddv)
* abstol: with div2 in the deck, steps of 3-5 ps stopped runs with "timestep too small"
* at the default 1 pA (gate leakage is pA), and 4 ps passed at 100 pA; the load's output
* net needs its wire capacitance like every net (without it 2 ps steps stopped runs at ff)
.options abstol=1e-10

.control
set noaskquit
let half = vd/2
let nv = 2
let vlist = vector(7)
let vlist[0] = 0.2
let vlist[1] = vd-0.2
let vlist[2] = 0.25
let vlist[3] = vd/2-0.025
let vlist[4] = vd/2
let vlist[5] = vd/2+0.025
let vlist[6] = vd-0.25
let fa = vector(16*nv)*0
let nfail = 0
let pmax = -1
* frequency estimate of the first point (GHz): above band 0 at any corner, so its step is
* short enough; it gets a longer run in case it is much slower
let fest0 = 16
let k = 0
while k < nv
  let vc = vlist[k]
  alter vc dc = vc
  let b = 0
  while b < 16
    alter vb0 dc = (floor(b/1)%2)*vd
    alter vb1 dc = (floor(b/2)%2)*vd
    alter vb2 dc = (floor(b/4)%2)*vd
    alter vb3 dc = (floor(b/8)%2)*vd
*   the faster neighbour measured last: band b-1 at this vctrl, or band 0 at the window
*   bottom; slow bounds how much slower this point runs: a band step slows the ring by less
*   than the step before it (the band adds equal capacitors), the window's span by < 1.6x
    let fest = fest0
    let slow = 2.5
    if b > 0
      let fest = fa[(b-1)*nv+k]
      let slow = 1.25
      if b > 1
        let slow = 1.05*fa[(b-2)*nv+k]/fest
        if slow < 1.05
          let slow = 1.25
        end
      end
    else
      if k > 0
        let fest = fa[0]
        let slow = 1.6
      end
    end
    if fest <= 0
      let fest = fest0
      let slow = 2.5
    end
    let tper = 1e-9/fest
    let tmax = tper/50
    if tmax > 2e-12
      let tmax = 2e-12
    end
*   tstop lies 0.61 of a step off the step grid: with every step at tmax the grid sits at
*   (k + 0.28)*tmax (the first steps double from tmax/100), and a tstop on that grid left
*   a last step of ~1e-23 s after rounding, which stopped a run ("timestep too small")
    let nst = floor(21*tper*slow/tmax) + 1
    let tstop = (nst + 0.613)*tmax
    tran $&tmax $&tstop 0 $&tmax
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(ck)=$&half rise=12
    meas tran t2 when v(ck)=$&half rise=20
    let fval = 0
    let pval = -1
    if t1 > 0
      if t2 > t1
        let fval = 8/(t2-t1)/1e9
        meas tran iv avg i(vddv) from=$&t1 to=$&t2
        let pval = -iv*vd*1e3
      end
    end
    set fv = "$&fval"
    set pv = "$&pval"
    setplot const
    destroy all
    let fa[b*nv+k] = $fv
    if b = 0
      if k = 0
        let pmax = $pv
      end
    end
    if $fv = 0
      let nfail = nfail + 1
    end
    echo "tune,$&b,$&vc,$fv"
    let b = b + 1
  end
  let k = k + 1
end

* ---- figures, each only from measured points
let fmax = fa[0]
let fmin = fa[15*nv+1]
if fmax > 0
  echo "fmax_ghz = $&fmax"
end
if fmin > 0
  echo "fmin_ghz = $&fmin"
end
if pmax > 0
  echo "vco_power_max_mw = $&pmax"
end
if nfail = 0
  let ovl = 1e9
  let b = 0
  while b < 15
    let sp = fa[b*nv]-fa[b*nv+1]
    let spn = fa[(b+1)*nv]-fa[(b+1)*nv+1]
    if spn < sp
      let sp = spn
    end
    let o = 100*(fa[(b+1)*nv]-fa[b*nv+1])/sp
    if o < ovl
      let ovl = o
    end
    let b = b + 1
  end
  echo "overlap_min_pct = $&ovl"
end
echo "failed_points = $&nfail"
.endc
.end
