* cmfb.sp  Common-mode loop margins of the ladder nodes and the replica
*
* Each node's loop is broken at its OTAs' sense nets: a large inductor keeps the
* DC path from node to sense, and the test source drives the sense nets in
* common mode through large capacitors. The other nodes' loops stay closed.
* Every loop runs in the 1 MHz mode (pm_deg) and in the 500 kHz mode
* (pm_bw_deg), where one half of each OTA, C_sc and C_h is off.

.include spice/filter_core.spice
.include spice/ota.spice

* ------------------------------------------------------------------------------
* Bias from the DAC at a held code
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcm vcm 0 1.2
xdac ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd 0 bias_dac
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vcode5 code5 0 0
vtest test 0 dc 0 ac 1
vfull full 0 {vdd}
vfullb fullb 0 0

* ------------------------------------------------------------------------------
* Ladder, one copy for each broken node
* ------------------------------------------------------------------------------
* Inputs sit at vcm through 1 kohm, and the output carries an OTA input and
* 0.5 pF a side as in the chip bench.
.subckt loadedcore inp inn outp outn v1p v1n vlp vln s1p s1n slp sln s3p s3n
+ vcm pbias nbias full vdd vss
rinp vcm inp 1k
rinn vcm inn 1k
xcore inp inn outp outn v1p v1n vlp vln s1p s1n slp sln s3p s3n vcm pbias nbias
+ full vdd vss filter_core
xload outp outn loadp loadn loadp loadn vcm pbias nbias vdd vdd vss ota
dloadp vss outn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dloadn vss outp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
cloadp outp vss 0.5p
cloadn outn vss 0.5p
.ends loadedcore

.subckt breaker nodep noden sensep sensen test
lp nodep sensep 1g
ln noden sensen 1g
cp test sensep 1
cn test sensen 1
.ends breaker

x1 i1p i1n o1p o1n a1p a1n b1p b1n s1p s1n b1p b1n o1p o1n vcm pbias nbias full vdd 0
+ loadedcore
xb1 a1p a1n s1p s1n test breaker
x2 i2p i2n o2p o2n a2p a2n b2p b2n a2p a2n s2p s2n o2p o2n vcm pbias nbias full vdd 0
+ loadedcore
xb2 b2p b2n s2p s2n test breaker
x3 i3p i3n o3p o3n a3p a3n b3p b3n a3p a3n b3p b3n s3p s3n vcm pbias nbias full vdd 0
+ loadedcore
xb3 o3p o3n s3p s3n test breaker

* ------------------------------------------------------------------------------
* Replica on its hold capacitor, switched capacitors connected as in phi2
* ------------------------------------------------------------------------------
xrepa rp vcm hp hn srp srn vcm pbias nbias full vdd 0 ota
xrepb vcm rn hp hn srp srn vcm pbias nbias full vdd 0 ota
xbr hp hn srp srn test breaker
rrp vcm rp 1k
rrn vcm rn 1k
dwrap 0 vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwran 0 rp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwrbp 0 rn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwrbn 0 vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
xcha hp hn sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xchb hn hp sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xchc hp tc sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xchd hn td sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xswcn tc full hn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xswcp tc fullb hn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xswdn td full hp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xswdp td fullb hp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xsc vcm vcm hp hn 0 vdd vdd 0 0 vdd full fullb vdd 0 sc_resistor
xcomp hp hn 0 q qb vdd 0 strongarm
cwhp hp 0 30f
cwhn hn 0 30f

.csparam vsupply = {vdd}

.control
option noinit
foreach full 1 0
  if $full = 1
    alter vfull dc = $&vsupply
    alter vfullb dc = 0
    set figure = pm_deg
  else
    alter vfull dc = 0
    alter vfullb dc = $&vsupply
    set figure = pm_bw_deg
  end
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
    ac dec 40 10k 3g

    * loop gain is minus the node's common mode, with the test source at 1
    let gain_v1 = -(v(a1p) + v(a1n)) / 2
    let gain_vl = -(v(b2p) + v(b2n)) / 2
    let gain_v3 = -(v(o3p) + v(o3n)) / 2
    let gain_replica = -(v(hp) + v(hn)) / 2
    foreach loop v1 vl v3 replica
      let gain_db = db(gain_$loop)
      let gain_phase = 180 / pi * cph(gain_$loop)
      meas ac unity when gain_db = 0 fall = 1
      meas ac phase_unity find gain_phase at = unity
      let pm = 180 + phase_unity
      echo "loop $loop code $code full $full"
      echo "$figure = $&pm"
    end
    setplot const
  end
end
.endc
.end
