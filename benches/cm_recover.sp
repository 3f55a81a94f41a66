* cm_recover.sp  Ladder common mode recovering from either rail
*
* Two copies of the ladder share the bias DAC. Every integrating node of one
* starts at vdd and of the other at vss, as after an overload or a supply dip,
* at codes 0, 20 and 63. The figures are the worst common-mode error of V1, VL
* and V3 10 us later, against vcm and against the static value from .op. The
* 500 kHz mode, with one half of each OTA off, gives the _bw figures.

.include spice/filter_core.spice
.include spice/filter.spice
.include spice/ota.spice

* ------------------------------------------------------------------------------
* Bias and sources
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcmsrc cmsrc 0 1.2
rcm cmsrc vcm 1k
xdac ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd 0 bias_dac
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vfull full 0 {vdd}

* ------------------------------------------------------------------------------
* Ladder with its load and sources, one copy a rail
* ------------------------------------------------------------------------------
.subckt loadedfilter outp outn v1p v1n vlp vln vcm pbias nbias full vdd vss
vsigp sigp vss 1.2
vsign sign vss 1.2
rsigp sigp inp 1k
rsign sign inn 1k
xcore inp inn outp outn v1p v1n vlp vln v1p v1n vlp vln outp outn
+ vcm pbias nbias full vdd vss filter_core
xload outp outn loadp loadn loadp loadn vcm pbias nbias vdd vdd vss ota
dloadp vss outn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dloadn vss outp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
cloadp outp vss 0.5p
cloadn outn vss 0.5p
.ends loadedfilter

xhigh h3p h3n h1p h1n hlp hln vcm pbias nbias full vdd 0 loadedfilter
xlow l3p l3n l1p l1n llp lln vcm pbias nbias full vdd 0 loadedfilter

.ic v(h1p)={vdd} v(h1n)={vdd} v(hlp)={vdd} v(hln)={vdd} v(h3p)={vdd} v(h3n)={vdd}
+ v(l1p)=0 v(l1n)=0 v(llp)=0 v(lln)=0 v(l3p)=0 v(l3n)=0

.csparam vsupply = {vdd}

* As in cm_static.sp: the same figures, in less time (doc/notes/deck_solver_options.md).
.options noopiter klu
.control
option noinit
foreach full 1 0
  if $full = 1
    alter vfull dc = $&vsupply
    set cm_figure = worst_cm_mv
    set recover_figure = recover_mv
  else
    alter vfull dc = 0
    set cm_figure = worst_cm_bw_mv
    set recover_figure = recover_bw_mv
  end
  let worst_vcm = 0
  let worst_static = 0
  foreach code 0 20 63
    let c = $code
    let b0 = vsupply * (c - 2 * floor(c / 2))
    let b1 = vsupply * (floor(c / 2) - 2 * floor(c / 4))
    let b2 = vsupply * (floor(c / 4) - 2 * floor(c / 8))
    let b3 = vsupply * (floor(c / 8) - 2 * floor(c / 16))
    let b4 = vsupply * (floor(c / 16) - 2 * floor(c / 32))
    let b5 = vsupply * floor(c / 32)
    alter vcode0 dc = $&b0
    alter vcode1 dc = $&b1
    alter vcode2 dc = $&b2
    alter vcode3 dc = $&b3
    alter vcode4 dc = $&b4
    alter vcode5 dc = $&b5

    * static common mode of each node, both copies
    op
    let static = vector(6)
    let static[0] = (v(h1p) + v(h1n)) / 2
    let static[1] = (v(hlp) + v(hln)) / 2
    let static[2] = (v(h3p) + v(h3n)) / 2
    let static[3] = (v(l1p) + v(l1n)) / 2
    let static[4] = (v(llp) + v(lln)) / 2
    let static[5] = (v(l3p) + v(l3n)) / 2
    let vcmop = v(vcm)
    setplot const
    let static_$code = op1.static
    let vcm_$code = op1.vcmop
    destroy op1

    * from the rails
    save v(h1p) v(h1n) v(hlp) v(hln) v(h3p) v(h3n) v(l1p) v(l1n) v(llp) v(lln) v(l3p) v(l3n) v(vcm)
    tran 10n 10u 0 50n
    let cm1h = (v(h1p) + v(h1n)) / 2
    let cmlh = (v(hlp) + v(hln)) / 2
    let cm3h = (v(h3p) + v(h3n)) / 2
    let cm1l = (v(l1p) + v(l1n)) / 2
    let cmll = (v(llp) + v(lln)) / 2
    let cm3l = (v(l3p) + v(l3n)) / 2
    let cm = vector(6)
    meas tran end1h find cm1h at = 10u
    meas tran endlh find cmlh at = 10u
    meas tran end3h find cm3h at = 10u
    meas tran end1l find cm1l at = 10u
    meas tran endll find cmll at = 10u
    meas tran end3l find cm3l at = 10u
    let cm[0] = end1h
    let cm[1] = endlh
    let cm[2] = end3h
    let cm[3] = end1l
    let cm[4] = endll
    let cm[5] = end3l
    let from_vcm = 1e3 * vecmax(abs(cm - const.vcm_$code))
    let from_static = 1e3 * vecmax(abs(cm - const.static_$code))
    echo "full $full code $code from vdd $&end1h $&endlh $&end3h from vss $&end1l $&endll $&end3l"
    echo "full $full code $code from_vcm_mv $&from_vcm from_static_mv $&from_static"
    setplot const
    if tran1.from_vcm > worst_vcm
      let worst_vcm = tran1.from_vcm
    end
    if tran1.from_static > worst_static
      let worst_static = tran1.from_static
    end
    destroy tran1
  end
  echo "$cm_figure = $&worst_vcm"
  echo "$recover_figure = $&worst_static"
end
.endc
.end
