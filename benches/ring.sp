* ring: oscillator tuning bench (vco + outbuf), every band at seven control voltages.
*
* Run by signoff at each corner and temperature; signoff supplies the models, .temp, the
* .params (vdd, res_scale, cap_scale, wire_cap, ...) and the cells vco and outbuf.
* For each band 0..15 and vctrl in {0.20, 0.25, mid-25m, mid, mid+25m, vdd-0.25, vdd-0.20}
* (mid = vdd/2) it runs a short transient from a kicked start and measures the frequency of
* ck over five periods after start-up, and the supply power over the same periods.
* Printed figures (name = number):
*   fmin_ghz         band 15 at vctrl = vdd-0.20 (the slowest point of the window)
*   fmax_ghz         band 0 at vctrl = 0.20 (the fastest point)
*   overlap_min_pct  least overlap of adjacent bands over 0.20 .. vdd-0.20, as a share of
*                    the narrower band's span
*   fmin_ghz_w25, fmax_ghz_w25, overlap_min_pct_w25: the same over 0.25 .. vdd-0.25
*   kvco_max_ghz_per_v, kvco_min_ghz_per_v: |df/dvctrl| at mid +-25 mV over the bands
*   kvco_bottom_max_ghz_per_v: largest |df/dvctrl| between 0.20 and 0.25 V
*   band_7g5, power_mw_7g5, vco_power_mw_7g5, outbuf_power_mw_7g5: the band whose middle
*                    lies nearest 7.5 GHz, and the supply power at 7.5 GHz in it
*                    (interpolated along the band)
*   monotonic_errors count of adjacent bands whose frequencies are not in order
* Also echoes lines "tune,<corner-free>,band,vctrl,f_ghz,p_mw" for benches/plot_ring.py.

.csparam vd = {vdd}

Vddv vddv 0 {vdd}
Vddb vddb 0 {vdd}
Vc vctrl 0 0.35
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0

Xv vctrl band0 band1 band2 band3 ck vddv 0 vco
Xb ck clkout vddb 0 outbuf
* a div2-like load on ck (TSPC input of a few fins) and the specification's 20 fF on clkout
Cdiv ck 0 0.3f
Cout clkout 0 20f

* start-up kick: node a held low at the operating point, then released
.ic v(xv.a)=0

.control
set noaskquit
let half = vd/2
let top = vd-0.2
let nv = 7
let vlist = vector(7)
let vlist[0] = 0.2
let vlist[1] = 0.25
let vlist[2] = vd/2-0.025
let vlist[3] = vd/2
let vlist[4] = vd/2+0.025
let vlist[5] = vd-0.25
let vlist[6] = vd-0.2
let fa = vector(112)*0
let pa = vector(112)*0
let pb = vector(112)*0
let nfail = 0
let b = 0
while b < 16
  alter vb0 dc = (floor(b/1)%2)*vd
  alter vb1 dc = (floor(b/2)%2)*vd
  alter vb2 dc = (floor(b/4)%2)*vd
  alter vb3 dc = (floor(b/8)%2)*vd
  let tstop = 3e-9 + b*0.3e-9
  let k = 0
  while k < nv
    let vc = vlist[k]
    alter vc dc = vc
    tran 1p $&tstop 0 1p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(ck)=$&half rise=3
    meas tran t2 when v(ck)=$&half rise=8
    if t1 > 0
      if t2 > t1
        meas tran iv avg i(vddv) from=$&t1 to=$&t2
        meas tran ib avg i(vddb) from=$&t1 to=$&t2
        let fval = 5/(t2-t1)/1e9
        let pval = -iv*vd*1e3
        let qval = -ib*vd*1e3
      else
        let fval = 0
        let pval = 0
        let qval = 0
      end
    else
      let fval = 0
      let pval = 0
      let qval = 0
    end
    set fv = "$&fval"
    set pv = "$&pval"
    set qv = "$&qval"
    setplot const
    destroy all
    let idx = b*nv + k
    let fa[idx] = $fv
    let pa[idx] = $pv
    let pb[idx] = $qv
    if $fv = 0
      let nfail = nfail + 1
    end
    echo "tune,$&b,$&vc,$fv,$pv,$qv"
    let k = k + 1
  end
  let b = b + 1
end

* ---- figures
let fmax = fa[0]
let fmin = fa[15*nv+6]
let fmax25 = fa[1]
let fmin25 = fa[15*nv+5]
let ovl = 1e9
let ovl25 = 1e9
let nmono = 0
let kmax = 0
let kmin = 1e9
let kbot = 0
let b = 0
while b < 16
  let hi = fa[b*nv]
  let lo = fa[b*nv+6]
  let km = (fa[b*nv+2]-fa[b*nv+4])/0.05
  let kb = (fa[b*nv]-fa[b*nv+1])/0.05
  if km > kmax
    let kmax = km
  end
  if km < kmin
    let kmin = km
  end
  if kb > kbot
    let kbot = kb
  end
  if b < 15
    let hin = fa[(b+1)*nv]
    let lon = fa[(b+1)*nv+6]
    let sp = hi-lo
    if hin-lon < sp
      let sp = hin-lon
    end
    let o = 100*(hin-lo)/sp
    if o < ovl
      let ovl = o
    end
    let hi25 = fa[b*nv+1]
    let lo25 = fa[b*nv+5]
    let hin25 = fa[(b+1)*nv+1]
    let lon25 = fa[(b+1)*nv+5]
    let sp25 = hi25-lo25
    if hin25-lon25 < sp25
      let sp25 = hin25-lon25
    end
    let o25 = 100*(hin25-lo25)/sp25
    if o25 < ovl25
      let ovl25 = o25
    end
    if fa[(b+1)*nv+3] >= fa[b*nv+3]
      let nmono = nmono + 1
    end
  end
  let b = b + 1
end

* ---- power at 7.5 GHz: the band whose middle is nearest 7.5 GHz, interpolated along it
let bsel = -1
let dbest = 1e9
let b = 0
while b < 16
  let d = abs(fa[b*nv+3]-7.5)
  if fa[b*nv] >= 7.5
    if fa[b*nv+6] <= 7.5
      if d < dbest
        let dbest = d
        let bsel = b
      end
    end
  end
  let b = b + 1
end
let pw = 0
let pwv = 0
let pwb = 0
if bsel >= 0
  let k = 0
  while k < nv-1
    let i0 = bsel*nv + k
    let fh = fa[i0]
    let fl = fa[i0+1]
    if fh >= 7.5
      if fl <= 7.5
        let w = (7.5-fl)/(fh-fl)
        let pwv = pa[i0+1] + w*(pa[i0]-pa[i0+1])
        let pwb = pb[i0+1] + w*(pb[i0]-pb[i0+1])
        let pw = pwv + pwb
      end
    end
    let k = k + 1
  end
end

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&ovl"
echo "fmin_ghz_w25 = $&fmin25"
echo "fmax_ghz_w25 = $&fmax25"
echo "overlap_min_pct_w25 = $&ovl25"
echo "kvco_max_ghz_per_v = $&kmax"
echo "kvco_min_ghz_per_v = $&kmin"
echo "kvco_bottom_max_ghz_per_v = $&kbot"
echo "band_7g5 = $&bsel"
echo "power_mw_7g5 = $&pw"
echo "vco_power_mw_7g5 = $&pwv"
echo "outbuf_power_mw_7g5 = $&pwb"
echo "monotonic_errors = $&nmono"
echo "failed_runs = $&nfail"
.endc
.end
