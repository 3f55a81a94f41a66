* cm_static.sp  Static ladder common mode at every code and vcm
*
* Operating point of the loaded ladder at codes 0 to 63, with vcm at 1.15, 1.2
* and 1.25 V. The figure is the worst distance of V1, VL or V3's common mode
* from vcm, in the 1 MHz mode and (static_cm_bw_mv) in the 500 kHz mode.

.include spice/filter_core.spice
.include spice/filter.spice
.include spice/ota.spice

* ------------------------------------------------------------------------------
* Bias and sources
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcm vcm 0 1.2
xdac ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd 0 bias_dac
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vfull full 0 {vdd}
rsigp vcm inp 1k
rsign vcm inn 1k

* ------------------------------------------------------------------------------
* Ladder and its load
* ------------------------------------------------------------------------------
xcore inp inn outp outn v1p v1n vlp vln v1p v1n vlp vln outp outn
+ vcm pbias nbias full vdd 0 filter_core
xload outp outn loadp loadn loadp loadn vcm pbias nbias vdd vdd 0 ota
dloadp 0 outn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dloadn 0 outp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68

.csparam vsupply = {vdd}

* Every operating point here fails the direct Newton run and ends in gmin
* stepping, so noopiter goes there at once; with KLU each one takes half the
* time, with the same figures to the last digit (doc/notes/deck_solver_options.md).
.options noopiter klu
.control
option noinit
foreach full 1 0
  if $full = 1
    alter vfull dc = $&vsupply
    set figure = static_cm_mv
  else
    alter vfull dc = 0
    set figure = static_cm_bw_mv
  end
  let worst = 0
  let worst_code = 0
  foreach level 1.15 1.2 1.25
    alter vcm dc = $level
    let code = 0
    while code < 64
      let b0 = vsupply * (code - 2 * floor(code / 2))
      let b1 = vsupply * (floor(code / 2) - 2 * floor(code / 4))
      let b2 = vsupply * (floor(code / 4) - 2 * floor(code / 8))
      let b3 = vsupply * (floor(code / 8) - 2 * floor(code / 16))
      let b4 = vsupply * (floor(code / 16) - 2 * floor(code / 32))
      let b5 = vsupply * floor(code / 32)
      alter vcode0 dc = $&b0
      alter vcode1 dc = $&b1
      alter vcode2 dc = $&b2
      alter vcode3 dc = $&b3
      alter vcode4 dc = $&b4
      alter vcode5 dc = $&b5
      op
      let error = vector(3)
      let error[0] = (v(v1p) + v(v1n)) / 2 - v(vcm)
      let error[1] = (v(vlp) + v(vln)) / 2 - v(vcm)
      let error[2] = (v(outp) + v(outn)) / 2 - v(vcm)
      let node_worst = 1e3 * vecmax(abs(error))
      setplot const
      if op1.node_worst > worst
        let worst = op1.node_worst
        let worst_code = code
      end
      if code = 0 or code = 20 or code = 63
        let e1 = 1e3 * op1.error[0]
        let el = 1e3 * op1.error[1]
        let e3 = 1e3 * op1.error[2]
        echo "full $full vcm $level code $&code error_mv $&e1 $&el $&e3"
      end
      destroy op1
      let code = code + 1
    end
  end
  echo "worst at code $&worst_code"
  echo "$figure = $&worst"
end
.endc
.end
