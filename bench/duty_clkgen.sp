duty_clkgen: clock generator timing at a CLK duty given by --at duty
* ==============================================================================
* duty_clkgen.sp   Clock generator timing at another CLK duty
* ==============================================================================

.include ../ip/clkgen.spice
.include ../ip/bootsw.spice
.include ../ip/dacsw.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

.param tper  = 390.625n
.param duty  = 0.5
.param vcm   = {vdd/2}
.param ttest = {6.75*tper}

* clkgen has its own supply so that its current can be read alone
Vclk_supply vdd_clkgen 0 {vdd}
Vdd    vdd    0  {vdd}
Vss    vss    0  0

Vrefp  refp_source 0 {vcm + 0.25}
Rrefp  refp_source vrefp 100
Crefp  vrefp  0  1n
Vrefn  refn_source 0 {vcm - 0.25}
Rrefn  refn_source vrefn 100
Crefn  vrefn  0  1n
Vcmsrc vcm_source  0 {vcm}
Rcm    vcm_source  vcm 100
Ccm    vcm    0  1n
Vcmi   vcmi   0  0.1

* ------------------------------------------------------------------------------
* Stimulus from the 1.2 V domain, 50 ohm and 1 ns edges
* ------------------------------------------------------------------------------

* clk starts high, so the first decision comes from phase 1
Vclk   clk_source 0 pulse({vddd} 0 {duty*tper} 1n 1n {(1 - duty)*tper - 1n} {tper})
Rclk   clk_source clk 50
Vtest  test_source 0 pwl(0 0 {ttest} 0 {ttest + 1n} {vddd})
Rtest  test_source test 50

* The control block reads the duty from this node.
Vduty  duty_level 0 {duty}

* The decision changes 100 ns into phase 1, as the set-reset latch would,
* and alternates from clock to clock.
Vd     d_source  0 pulse(0 {vdd} {100n} 1n 1n {tper - 1n} {2*tper})
Rd     d_source  d  50
Vdb    db_source 0 pulse({vdd} 0 {100n} 1n 1n {tper - 1n} {2*tper})
Rdb    db_source db 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xdut   clk test p1 p1d p1db p1di p1dib p1dt p1dtb p2 p2d p2db rst vdd_clkgen vss
+      clkgen

* ------------------------------------------------------------------------------
* Loads as in the modulator
* ------------------------------------------------------------------------------

* OTA-side switch gates on p1 and p2, two of 2 um and two of 1 um each
Xg1a   vcmi p1 vcmi vss sg13_lv_nmos w=2u l=0.13u
Xg1b   vcmi p1 vcmi vss sg13_lv_nmos w=2u l=0.13u
Xg1c   vcmi p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
Xg1d   vcmi p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
Xg2a   vcmi p2 vcmi vss sg13_lv_nmos w=2u l=0.13u
Xg2b   vcmi p2 vcmi vss sg13_lv_nmos w=2u l=0.13u
Xg2c   vcmi p2 vcmi vss sg13_lv_nmos w=1u l=0.13u
Xg2d   vcmi p2 vcmi vss sg13_lv_nmos w=1u l=0.13u

* Integrator 1 plates, shared by the input, test and reference switches
Vinp   inp_source 0 {vcm + 0.2}
Rinp   inp_source inp 1k
Vinn   inn_source 0 {vcm - 0.2}
Rinn   inn_source inn 1k
Xsip   inp  plate1p p1di p1dib vdd vss bootsw
Xsin   inn  plate1n p1di p1dib vdd vss bootsw
Xstp   vcm  plate1p p1dt p1dtb vdd vss bootsw
Xstn   vcm  plate1n p1dt p1dtb vdd vss bootsw
Xcs1p  plate1p vcmi cap_cmim w=36.5u l=36.5u
Xcs1n  plate1n vcmi cap_cmim w=36.5u l=36.5u
Xdac1  d db p2d vrefp vrefn plate1p plate1n vdd vss dacsw

* Integrator 2 plates, sampled from the first OTA output
Vo1p   o1p_source 0 {vcm + 0.15}
Ro1p   o1p_source o1p 1k
Co1p   o1p 0 1p
Vo1n   o1n_source 0 {vcm - 0.15}
Ro1n   o1n_source o1n 1k
Co1n   o1n 0 1p
Xs2p   o1p  plate2p p1d p1db vdd vss bootsw
Xs2n   o1n  plate2n p1d p1db vdd vss bootsw
Xcs2p  plate2p vcmi cap_cmim w=12.9u l=12.9u
Xcs2n  plate2n vcmi cap_cmim w=12.9u l=12.9u
Xdac2  d db p2d vrefp vrefn plate2p plate2n vdd vss dacsw

* Wire estimates
Cw_p1    p1    0 30f
Cw_p2    p2    0 30f
Cw_p1d   p1d   0 20f
Cw_p1db  p1db  0 20f
Cw_p1di  p1di  0 20f
Cw_p1dib p1dib 0 20f
Cw_p1dt  p1dt  0 20f
Cw_p1dtb p1dtb 0 20f
Cw_p2d   p2d   0 20f
Cw_p2db  p2db  0 20f
Cw_rst   rst   0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save vdd duty_level p1 p1d p1db p1di p1dib p1dt p1dtb p2 p2d p2db rst clk test
+ xdac1.pgate_d xdac1.pgate_db xdac1.ngate_d xdac1.ngate_db
+ xdac2.pgate_d xdac2.pgate_db xdac2.ngate_d xdac2.ngate_db
+ i(vclk_supply) i(vdd)
tran 0.1n 4.6875u

let tper  = 390.625e-9
let duty  = v(duty_level)[0]
let vsup  = v(vdd)[0]
let vmid  = vsup/2
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* The last dacsw gate to open: the highest NMOS gate falls under 10 % and
* the lowest PMOS gate rises over 90 %.
let na = (v(xdac1.ngate_d) + v(xdac1.ngate_db) + abs(v(xdac1.ngate_d) - v(xdac1.ngate_db)))/2
let nb = (v(xdac2.ngate_d) + v(xdac2.ngate_db) + abs(v(xdac2.ngate_d) - v(xdac2.ngate_db)))/2
let ngate_high = (na + nb + abs(na - nb))/2
let pa = (v(xdac1.pgate_d) + v(xdac1.pgate_db) - abs(v(xdac1.pgate_d) - v(xdac1.pgate_db)))/2
let pb = (v(xdac2.pgate_d) + v(xdac2.pgate_db) - abs(v(xdac2.pgate_d) - v(xdac2.pgate_db)))/2
let pgate_low = (pa + pb - abs(pa - pb))/2

let gap_min = 1
let gap_max = 0
let dfall_min = 1
let dfall_max = 0
let high_min = 1
let hold_min = 1
let window_min = 1
let errors = 0
let failed = 0

* ------------------------------------------------------------------------------
* Cycle by cycle, skipping the first clock and the one where test rises
* ------------------------------------------------------------------------------

let k = 1
repeat 10
  let tfall = (k + duty)*tper
  let trise = (k + 1)*tper
  let tnext = (k + 1 + duty)*tper
  let testhigh = 0
  if tfall > 6.75*tper
    let testhigh = 1
  end

  if k = 6
    let k = k + 1
    continue
  end

  * phase 1 ends at the falling clk edge
  meas tran p1_fall when v(p1)=$&vmid fall=1 td=$&tfall
  meas tran p1d_fall when v(p1d)=$&vmid fall=1 td=$&tfall
  if testhigh = 1
    meas tran gated_fall when v(p1dt)=$&vmid fall=1 td=$&tfall
  else
    meas tran gated_fall when v(p1di)=$&vmid fall=1 td=$&tfall
  end
  meas tran p2_rise when v(p2)=$&vmid rise=1 td=$&tfall
  meas tran p2d_rise when v(p2d)=$&vmid rise=1 td=$&tfall

  * phase 2 ends at the rising clk edge
  meas tran p2_fall when v(p2)=$&vmid fall=1 td=$&trise
  meas tran p2d_fall when v(p2d)=$&vmid fall=1 td=$&trise
  meas tran p1_rise when v(p1)=$&vmid rise=1 td=$&trise
  meas tran p1d_rise when v(p1d)=$&vmid rise=1 td=$&trise
  if testhigh = 1
    meas tran gated_rise when v(p1dt)=$&vmid rise=1 td=$&trise
  else
    meas tran gated_rise when v(p1di)=$&vmid rise=1 td=$&trise
  end
  meas tran p1_next when v(p1)=$&vmid fall=1 td=$&tnext
  meas tran p1d_next when v(p1d)=$&vmid fall=1 td=$&tnext

  * reset against the last dacsw gate
  meas tran ngate_off when ngate_high=$&vlow fall=1 td=$&trise
  meas tran pgate_off when pgate_low=$&vhigh rise=1 td=$&trise
  meas tran rst_fall when v(rst)=$&vhigh fall=1 td=$&trise
  meas tran rst_low when v(rst)=$&vmid fall=1 td=$&trise
  meas tran rst_high when v(rst)=$&vmid rise=1 td=$&trise

  * Each figure below is set afresh by this cycle's measures. A measure that
  * fails leaves its old value, so every one is checked against its window.
  if p1_fall < tfall or p1d_fall < p1_fall or gated_fall < p1_fall or p2_rise < tfall
    let failed = failed + 1
  end
  if p2_fall < trise or p1_rise < trise or rst_fall < trise or p1_next < tnext
    let failed = failed + 1
  end

  let last1 = p1d_fall
  if gated_fall > last1
    let last1 = gated_fall
  end
  let first2 = p2_rise
  if p2d_rise < first2
    let first2 = p2d_rise
  end
  let late2 = p2_rise
  if p2d_rise > late2
    let late2 = p2d_rise
  end
  let first1 = p1_rise
  if p1d_rise < first1
    let first1 = p1d_rise
  end
  if gated_rise < first1
    let first1 = gated_rise
  end
  let late1 = p1_rise
  if p1d_rise > late1
    let late1 = p1d_rise
  end
  if gated_rise > late1
    let late1 = gated_rise
  end

  let gap_a = first2 - last1
  let gap_b = late2 - p1d_fall
  let gap_c = first1 - p2d_fall
  let gap_d = late1 - p2d_fall
  if gap_a < gap_min
    let gap_min = gap_a
  end
  if gap_c < gap_min
    let gap_min = gap_c
  end
  if gap_b > gap_max
    let gap_max = gap_b
  end
  if gap_d > gap_max
    let gap_max = gap_d
  end

  let dfall_a = p1d_fall - p1_fall
  let dfall_b = gated_fall - p1_fall
  let dfall_c = p2d_fall - p2_fall
  foreach value dfall_a dfall_b dfall_c
    if $value < dfall_min
      let dfall_min = $value
    end
    if $value > dfall_max
      let dfall_max = $value
    end
  end

  let high_p1 = p1_next - p1_rise
  let high_p1d = p1d_next - p1d_rise
  let high_p2 = p2_fall - p2_rise
  let high_p2d = p2d_fall - p2d_rise
  foreach value high_p1 high_p1d high_p2 high_p2d
    if $value < high_min
      let high_min = $value
    end
  end

  let gate_off = ngate_off
  if pgate_off > gate_off
    let gate_off = pgate_off
  end
  let hold = rst_fall - gate_off
  if hold < hold_min
    let hold_min = hold
  end
  let window = rst_high - rst_low
  if window < window_min
    let window_min = window
  end

  * test gating, sampled in the middle of phase 1
  let tmid = k*tper + duty*tper/2
  meas tran s_p1d find v(p1d) at=$&tmid
  meas tran s_p1di find v(p1di) at=$&tmid
  meas tran s_p1dt find v(p1dt) at=$&tmid
  if s_p1d < vhigh
    let errors = errors + 1
  end
  if testhigh = 1
    if s_p1di > vlow
      let errors = errors + 1
    end
    if s_p1dt < vhigh
      let errors = errors + 1
    end
  else
    if s_p1di < vhigh
      let errors = errors + 1
    end
    if s_p1dt > vlow
      let errors = errors + 1
    end
  end

  let k = k + 1
end

* ------------------------------------------------------------------------------
* Edges into the loads, 10 % to 90 %, in clock 3 (test low) and clock 9
* ------------------------------------------------------------------------------

let edge_max = 0
let tstart = 3*tper - 20n
foreach node p1 p1d p1db p1di p1dib p2 p2d p2db rst
  meas tran edge_r trig v($node) val=$&vlow rise=1 td=$&tstart targ v($node) val=$&vhigh rise=1 td=$&tstart
  meas tran edge_f trig v($node) val=$&vhigh fall=1 td=$&tstart targ v($node) val=$&vlow fall=1 td=$&tstart
  echo "edges of $node: $&edge_r $&edge_f"
  if edge_r > edge_max
    let edge_max = edge_r
  end
  if edge_f > edge_max
    let edge_max = edge_f
  end
end
let tstart = 9*tper - 20n
foreach node p1dt p1dtb
  meas tran edge_r trig v($node) val=$&vlow rise=1 td=$&tstart targ v($node) val=$&vhigh rise=1 td=$&tstart
  meas tran edge_f trig v($node) val=$&vhigh fall=1 td=$&tstart targ v($node) val=$&vlow fall=1 td=$&tstart
  echo "edges of $node: $&edge_r $&edge_f"
  if edge_r > edge_max
    let edge_max = edge_r
  end
  if edge_f > edge_max
    let edge_max = edge_f
  end
end

* ------------------------------------------------------------------------------
* Supply current over whole clocks
* ------------------------------------------------------------------------------

let tend = 11*tper
meas tran q_clkgen integ i(vclk_supply) from=$&tper to=$&tend
meas tran q_switches integ i(vdd) from=$&tper to=$&tend
let clkgen_ua = -q_clkgen/(10*tper)*1e6
let switches_ua = -q_switches/(10*tper)*1e6

let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let dfall_min_ns = dfall_min*1e9
let dfall_max_ns = dfall_max*1e9
let high_min_ns = high_min*1e9
let edge_max_ns = edge_max*1e9
let dac_hold_ns = hold_min*1e9
let window_ns = window_min*1e9
let test_errors = errors
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "dfall_min_ns = $&dfall_min_ns"
echo "dfall_max_ns = $&dfall_max_ns"
echo "high_min_ns = $&high_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "dac_hold_ns = $&dac_hold_ns"
echo "window_ns = $&window_ns"
echo "test_errors = $&test_errors"
echo "stale_measures = $&failed"
echo "clkgen_ua = $&clkgen_ua"
echo "switches_ua = $&switches_ua"
.endc

.end
