switches: bootstrapped and reference switch on-resistance, bootstrap gate oxide
* ==============================================================================
* switches.sp   Sampling and reference switch testbench
* ==============================================================================

.include ../ip/bootsw.spice
.include ../ip/dacsw.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

.param vcm   = {vdd/2}
.param vlow  = {min(0.17, vcm - 0.28)}
.param vhigh = {max(0.73, vcm + 0.28)}
.param vstep = {(vhigh - vlow)/7}
.param dv    = 10m
.param tper  = 390.625n

Vdd    vdd    0  {vdd}
Vss    vss    0  0

* References as in the modulator, 100 ohm and 1 nF at the pins
Vrefp  refp_source 0 {vcm + 0.25}
Rrefp  refp_source vrefp 100
Crefp  vrefp  0  1n
Vrefn  refn_source 0 {vcm - 0.25}
Rrefn  refn_source vrefn 100
Crefn  vrefn  0  1n

* ------------------------------------------------------------------------------
* Clocks through 50 ohm, 1 ns edges
* ------------------------------------------------------------------------------

* ck starts low so that every bootstrap capacitor is charged before the first
* on phase. ckb lags ck by 0.5 ns, the longest lag of a complement behind its
* phase in the clkgen bench (ss_cold). A longer lag leaves the top plate high
* after the gate has fallen, which is the worst case for the oxide figure. p2d
* runs in the other half period with 6 ns gaps.
Vck    ck_source  0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 12n} {tper})
Rck    ck_source  ck  50
Vckb   ckb_source 0 pulse({vdd} 0 {tper/2 + 0.5n} 1n 1n {tper/2 - 12n} {tper})
Rckb   ckb_source ckb 50
Vp2d   p2d_source 0 pulse(0 {vdd} 6n 1n 1n {tper/2 - 12n} {tper})
Rp2d   p2d_source p2d 50

* ------------------------------------------------------------------------------
* Bootstrapped switches across the signal range
* ------------------------------------------------------------------------------

* Each input is held by a source and each output 10 mV above it, so the
* on-resistance is the voltage across the switch over its current.
.subckt ronpoint ck ckb vdd vss level=0.5
Vin     in     0   {level}
Vout    force  0   {level + dv}
Vsense  force  out 0
Xswitch in out ck ckb vdd vss bootsw
.ends ronpoint

Xr0 ck ckb vdd vss ronpoint level={vlow + 0*vstep}
Xr1 ck ckb vdd vss ronpoint level={vlow + 1*vstep}
Xr2 ck ckb vdd vss ronpoint level={vlow + 2*vstep}
Xr3 ck ckb vdd vss ronpoint level={vlow + 3*vstep}
Xr4 ck ckb vdd vss ronpoint level={vlow + 4*vstep}
Xr5 ck ckb vdd vss ronpoint level={vlow + 5*vstep}
Xr6 ck ckb vdd vss ronpoint level={vlow + 6*vstep}
Xr7 ck ckb vdd vss ronpoint level={vlow + 7*vstep}

* Integrator 1 inputs at both ends of the range, 1 kohm source into Cs1. The
* reference switches leave each plate at the far reference in phase 2, which
* is the largest step that a sampling switch meets.
.subckt samplepoint plate ck ckb vdd vss level=0.5 rsource=1k
Vsig    source 0   {level}
Rsig    source in  {rsource}
Xswitch in out ck ckb vdd vss bootsw
Vplate  out plate 0
Xcs1    plate 0 cap_cmim w=36.5u l=36.5u
.ends samplepoint

Xhigh  plate_high ck ckb vdd vss samplepoint level={vhigh}
Xlow   plate_low  ck ckb vdd vss samplepoint level={vlow}
Vdzero dzero  0 0
Vdone  done   0 {vdd}
Xdacs  dzero done p2d vrefp vrefn plate_high plate_low vdd vss dacsw

* Test switches sample VCM, which the bench holds through 100 ohm and 1 nF,
* so the whole step from a reference appears across the switch.
Xtestp plate_testp ck ckb vdd vss samplepoint level={vcm} rsource=100
Xtestn plate_testn ck ckb vdd vss samplepoint level={vcm} rsource=100
Xdact  done dzero p2d vrefp vrefn plate_testp plate_testn vdd vss dacsw

* ------------------------------------------------------------------------------
* Reference switches, one block for each decision
* ------------------------------------------------------------------------------

Vd1    d1  0 {vdd}
Vdb1   db1 0 0
Vlp1   lp1_force 0 {vcm + 0.25 - dv}
Vilp1  lp1_force lp1 0
Vln1   ln1_force 0 {vcm - 0.25 + dv}
Viln1  ln1_force ln1 0
Xdac1  d1 db1 p2d vrefp vrefn lp1 ln1 vdd vss dacsw

Vd0    d0  0 0
Vdb0   db0 0 {vdd}
Vlp0   lp0_force 0 {vcm - 0.25 + dv}
Vilp0  lp0_force lp0 0
Vln0   ln0_force 0 {vcm + 0.25 - dv}
Viln0  ln0_force ln0 0
Xdac0  d0 db0 p2d vrefp vrefn lp0 ln0 vdd vss dacsw

* Starting state: each Cs1 plate sees only its capacitor and switches that
* are off at t = 0 (ck and p2d low), so it has no DC path. With the plates
* left to the operating point, gmin and source stepping failed at ss_cold
* and only ngspice's transient fallback converged. They start at VCM; the
* first phase 2 (from 6 ns) takes them to their references, long before the
* first sampling phase (from 195 ns) and every measurement.
.ic v(plate_high)={vcm} v(plate_low)={vcm} v(plate_testp)={vcm} v(plate_testn)={vcm}

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 1.2u

* bootstrapped switch on-resistance, late in the second on phase
let ron_worst = 0
foreach inst xr0 xr1 xr2 xr3 xr4 xr5 xr6 xr7
  let vacross = v({$inst}.out) - v({$inst}.in)
  meas tran vmeas find vacross at=1.08u
  meas tran imeas find i(v.{$inst}.vsense) at=1.08u
  let ron = abs(vmeas/imeas)
  if ron > ron_worst
    let ron_worst = ron
  end
end
let boot_ron_kohm = ron_worst/1k
echo "boot_ron_kohm = $&boot_ron_kohm"

* reference switches, measured at the block pins
meas tran ilp1 find i(vilp1) at=0.95u
meas tran iln1 find i(viln1) at=0.95u
meas tran ilp0 find i(vilp0) at=0.95u
meas tran iln0 find i(viln0) at=0.95u
let across = v(vrefp) - v(lp1)
meas tran vlp1 find across at=0.95u
let across = v(ln1) - v(vrefn)
meas tran vln1 find across at=0.95u
let across = v(lp0) - v(vrefn)
meas tran vlp0 find across at=0.95u
let across = v(vrefp) - v(ln0)
meas tran vln0 find across at=0.95u
let ron_pplus  = abs(vlp1/ilp1)
let ron_nminus = abs(vln1/iln1)
let ron_nplus  = abs(vlp0/ilp0)
let ron_pminus = abs(vln0/iln0)
let dac_worst = ron_pplus
if ron_nminus > dac_worst
  let dac_worst = ron_nminus
end
if ron_nplus > dac_worst
  let dac_worst = ron_nplus
end
if ron_pminus > dac_worst
  let dac_worst = ron_pminus
end
let dac_ron_kohm = dac_worst/1k
echo "dac_ron_kohm = $&dac_ron_kohm"

* ------------------------------------------------------------------------------
* Gate oxide of every bootstrapped switch device
* ------------------------------------------------------------------------------

* Each MOS gate against its drain, source and bulk, both signs, over the whole
* run and at every input level. Xswitch, Xinput and Xfollow sit in the
* isolated p-well on the bottom plate, so their bulk is the bottom plate.
let oxide = 0
foreach inst xr0 xr1 xr2 xr3 xr4 xr5 xr6 xr7 xhigh xlow xtestp xtestn
  let gate    = v({$inst}.xswitch.gate)
  let top     = v({$inst}.xswitch.top)
  let bottom  = v({$inst}.xswitch.bottom)
  let ctrl    = v({$inst}.xswitch.ctrl)
  let pin_in  = v({$inst}.in)
  let pin_out = v({$inst}.out)

  * Xswitch, Xinput, Xfollow
  let envelope = abs(gate - pin_in)
  let across = abs(gate - pin_out)
  let envelope = (envelope + across + abs(envelope - across))/2
  let across = abs(gate - bottom)
  let envelope = (envelope + across + abs(envelope - across))/2
  let across = abs(gate - ctrl)
  let envelope = (envelope + across + abs(envelope - across))/2

  * Xcharge
  let across = abs(gate - top)
  let envelope = (envelope + across + abs(envelope - across))/2
  let across = abs(gate - v(vdd))
  let envelope = (envelope + across + abs(envelope - across))/2

  * Xbottom
  let across = abs(v(ckb) - bottom)
  let envelope = (envelope + across + abs(envelope - across))/2
  let across = abs(v(ckb) - v(vss))
  let envelope = (envelope + across + abs(envelope - across))/2

  * Xoff
  let across = abs(v(vdd) - v(ck))
  let envelope = (envelope + across + abs(envelope - across))/2
  let across = abs(v(vdd) - v(vss))
  let envelope = (envelope + across + abs(envelope - across))/2

  * Xtop
  let across = abs(ctrl - top)
  let envelope = (envelope + across + abs(envelope - across))/2

  * Xlift, Xstart
  let across = abs(v(ck) - ctrl)
  let envelope = (envelope + across + abs(envelope - across))/2
  let across = abs(v(ck) - bottom)
  let envelope = (envelope + across + abs(envelope - across))/2
  let across = abs(v(ck) - v(vss))
  let envelope = (envelope + across + abs(envelope - across))/2

  let device_max = vecmax(envelope)
  if device_max > oxide
    let oxide = device_max
    set oxide_inst = $inst
  end
end
let boot_oxide_max_v = oxide
echo "worst gate oxide in $oxide_inst"
echo "boot_oxide_max_v = $&boot_oxide_max_v"
.endc

.end
