Ampwell quantiser bench
* ==============================================================================
* quantiser.sp   resolve time, sign, well current and junction bias
* ==============================================================================

.include ../ip/quantiser.spice
.include ../ip/qlatch.spice

.param cmpos = 0.5
.param cm    = {0.2+cmpos*(vdd-0.4)}
.param tper  = 390.625n
.param thalf = {tper/2}
.param tin   = 20n
.param s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vss     vss   0     0
ibias   ibias 0     2u
rbias   ibias 0     10meg

* ------------------------------------------------------------------------------
* Reset clock
* ------------------------------------------------------------------------------

* Low from t = 0, so the first latch phase starts from the operating point
* and its decision is ignored. Decision k starts at k*tper.
vrst    rsts  0     pulse(0 {vdd} {thalf} 1n 1n {thalf-1n} {tper})
rrst    rsts  rst   1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Slot k holds inp - inn for decision k and changes 20 ns into the reset
* phase before it.
vip     ips   0     pwl(0 {cm+s1/2}
+ {1*tper+thalf+tin} {cm+s1/2} {1*tper+thalf+tin+1n} {cm+s2/2}
+ {2*tper+thalf+tin} {cm+s2/2} {2*tper+thalf+tin+1n} {cm+s3/2}
+ {3*tper+thalf+tin} {cm+s3/2} {3*tper+thalf+tin+1n} {cm+s4/2}
+ {4*tper+thalf+tin} {cm+s4/2} {4*tper+thalf+tin+1n} {cm+s5/2}
+ {5*tper+thalf+tin} {cm+s5/2} {5*tper+thalf+tin+1n} {cm+s6/2}
+ {6*tper+thalf+tin} {cm+s6/2} {6*tper+thalf+tin+1n} {cm+s7/2}
+ {7*tper+thalf+tin} {cm+s7/2} {7*tper+thalf+tin+1n} {cm+s8/2})
vin     ins   0     pwl(0 {cm-s1/2}
+ {1*tper+thalf+tin} {cm-s1/2} {1*tper+thalf+tin+1n} {cm-s2/2}
+ {2*tper+thalf+tin} {cm-s2/2} {2*tper+thalf+tin+1n} {cm-s3/2}
+ {3*tper+thalf+tin} {cm-s3/2} {3*tper+thalf+tin+1n} {cm-s4/2}
+ {4*tper+thalf+tin} {cm-s4/2} {4*tper+thalf+tin+1n} {cm-s5/2}
+ {5*tper+thalf+tin} {cm-s5/2} {5*tper+thalf+tin+1n} {cm-s6/2}
+ {6*tper+thalf+tin} {cm-s6/2} {6*tper+thalf+tin+1n} {cm-s7/2}
+ {7*tper+thalf+tin} {cm-s7/2} {7*tper+thalf+tin+1n} {cm-s8/2})
rip     ips   inp   5k
rin     ins   inn   5k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

xq      inp   inn   rst   outp  outn  ibias vdd   vss   quantiser
xl      outp  outn  d     db    vdd   vss   qlatch

* Input wells to substrate, two drawn wells per input, entered as the kit's
* parasitic capacitance at the ddnwpsub figure for their area (bench wells),
* because the layout extraction does not carry the well junction.
xwellp  inp   vss   cparasitic c=29f
xwelln  inn   vss   cparasitic c=29f

* Each of d and db drives four DAC switch gates of W = 1u, 20 fF of wire and
* the level shifter input.
xgdn1   vss   d     vss   vss   sg13_lv_nmos w=1u l=0.13u
xgdn2   vss   d     vss   vss   sg13_lv_nmos w=1u l=0.13u
xgdp1   vdd   d     vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xgdp2   vdd   d     vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xgbn1   vss   db    vss   vss   sg13_lv_nmos w=1u l=0.13u
xgbn2   vss   db    vss   vss   sg13_lv_nmos w=1u l=0.13u
xgbp1   vdd   db    vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xgbp2   vdd   db    vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xcwd    d     vss   cap_cmim w=3.65u l=3.65u
xcwdb   db    vss   cap_cmim w=3.65u l=3.65u
xcld    d     vss   cap_cmim w=1.15u l=1.15u
xcldb   db    vss   cap_cmim w=1.15u l=1.15u

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(rst) v(outp) v(outn) v(inp) v(inn) v(xq.tail) v(xq.dp) v(xq.dn) i(vip) i(vin) i(vdd)

let tper  = 390.625e-9
let thalf = tper/2
let big   = 0.05
let range = 0.1
let steps = 13
let neg   = -big
set big = "$&big"
set neg = "$&neg"

* ------------------------------------------------------------------------------
* Trip point search
* ------------------------------------------------------------------------------

* Decisions 1 to 4 take +big, test a, -big and test b, so test a follows a
* positive decision and test b a negative one. Each test halves its own
* interval, and the trip point is their mean.
let lo = -range
let hi = range
set lo_a = "$&lo"
set hi_a = "$&hi"
set lo_b = "$&lo"
set hi_b = "$&hi"
let n = 0
set n = "$&n"
while $n < $&steps
  let mid_a = ($lo_a + $hi_a)/2
  let mid_b = ($lo_b + $hi_b)/2
  alterparam s1 = $big
  alterparam s2 = $&mid_a
  alterparam s3 = $neg
  alterparam s4 = $&mid_b
  reset
  * 2 ns largest step: the search reads only the sign of each decision, as
  * in the offset bench; the resolve and current runs below keep 0.2 ns.
  tran 2n 1757n
  let dq = v(outp) - v(outn)
  meas tran ya find dq at=976e-9
  meas tran yb find dq at=1757e-9
  if ya > 0
    set hi_a = "$&mid_a"
  else
    set lo_a = "$&mid_a"
  end
  if yb > 0
    set hi_b = "$&mid_b"
  else
    set lo_b = "$&mid_b"
  end
  let n = $n + 1
  set n = "$&n"
  destroy all
end
let trip_a = ($lo_a + $hi_a)/2
let trip_b = ($lo_b + $hi_b)/2
let trip = (trip_a + trip_b)/2
let trip_mv = 1000*trip
let hysteresis_mv = 1000*abs(trip_a - trip_b)
echo "trip_mv = $&trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
set trip = "$&trip"

* ------------------------------------------------------------------------------
* Resolve time at 1 mV about the trip point
* ------------------------------------------------------------------------------

* Decisions -big, +1 mV, +1 mV, -1 mV, -1 mV about the trip point give each
* sign after a previous decision of each sign.
let up = $trip + 0.001
let down = $trip - 0.001
alterparam s1 = $neg
alterparam s2 = $&up
alterparam s3 = $&up
alterparam s4 = $&down
alterparam s5 = $&down
reset
tran 0.2n 2148n
let vmid = v(vdd)[0]/2
let dq = v(outp) - v(outn)
let worst = 0
let wrong = 0
let k = 2
set k = "$&k"
while $k < 6
  let tfrom = $k*tper - 5e-9
  let tend = $k*tper + thalf - 2e-9
  meas tran y find dq at=$&tend
  if $k < 4
    let want = 1
  else
    let want = -1
  end
  if y*want > 0
    meas tran t0 when v(rst)=$&vmid fall=1 from=$&tfrom to=$&tend
    * the winning output must reach mid-rail within the phase
    if want > 0
      meas tran top max v(outp) from=$&t0 to=$&tend
    else
      meas tran top max v(outn) from=$&t0 to=$&tend
    end
    if top < vmid
      let wrong = wrong + 1
      echo "no decision within the phase at 1 mV, decision $k"
    else
      if want > 0
        meas tran t1 when v(outp)=$&vmid rise=1 from=$&t0 to=$&tend
      else
        meas tran t1 when v(outn)=$&vmid rise=1 from=$&t0 to=$&tend
      end
      let delay = t1 - t0
      if delay > worst
        let worst = delay
      end
    end
  else
    let wrong = wrong + 1
    echo "wrong output won at 1 mV, decision $k"
  end
  let k = $k + 1
  set k = "$&k"
end
* A wrong or missing decision gives 10 us, far past any limit, not a blank.
if wrong > 0
  let resolve_ns = 1e4
else
  let resolve_ns = 1e9*worst
end
echo "resolve_ns = $&resolve_ns"
destroy all

* ------------------------------------------------------------------------------
* Sign at 10 mV
* ------------------------------------------------------------------------------

* Decisions +10, +10, -10, -10 and +10 mV, judged from the second on
let p10 = 0.01
let n10 = -0.01
alterparam s1 = $&p10
alterparam s2 = $&p10
alterparam s3 = $&n10
alterparam s4 = $&n10
alterparam s5 = $&p10
reset
tran 0.2n 2148n
let dq = v(outp) - v(outn)
let errors = 0
let k = 2
set k = "$&k"
while $k < 6
  let tend = $k*tper + thalf - 2e-9
  meas tran y find dq at=$&tend
  if $k = 3 | $k = 4
    let want = -1
  else
    let want = 1
  end
  if y*want <= 0
    let errors = errors + 1
    echo "wrong sign at 10 mV, decision $k"
  end
  let k = $k + 1
  set k = "$&k"
end
echo "sign_errors = $&errors"
destroy all

* ------------------------------------------------------------------------------
* Well current and junction bias
* ------------------------------------------------------------------------------

* Four decisions at +10 mV, then four at -10 mV. Each average spans one whole
* cycle that starts after an input step and holds one decision throughout.
alterparam s1 = $&p10
alterparam s2 = $&p10
alterparam s3 = $&p10
alterparam s4 = $&p10
alterparam s5 = $&n10
alterparam s6 = $&n10
alterparam s7 = $&n10
alterparam s8 = $&n10
reset
tran 0.2n 3320n
let t0 = 2.5*tper + 40e-9
let t1 = t0 + tper
meas tran ip_pos avg i(vip) from=$&t0 to=$&t1
meas tran in_pos avg i(vin) from=$&t0 to=$&t1
meas tran idd_pos avg i(vdd) from=$&t0 to=$&t1
let t2 = 6.5*tper + 40e-9
let t3 = t2 + tper
meas tran ip_neg avg i(vip) from=$&t2 to=$&t3
meas tran in_neg avg i(vin) from=$&t2 to=$&t3
meas tran idd_neg avg i(vdd) from=$&t2 to=$&t3
let well = abs(ip_pos)
if abs(in_pos) > well
  let well = abs(in_pos)
end
if abs(ip_neg) > well
  let well = abs(ip_neg)
end
if abs(in_neg) > well
  let well = abs(in_neg)
end
let well_na = 1e9*well
echo "well_na = $&well_na"
let supply_ua = -1e6*(idd_pos + idd_neg)/2
echo "supply_ua = $&supply_ua"

* Forward bias from the first reset phase on: source and drains of each input
* device, and the substrate, against that device's well.
let ts = thalf
let te = 8.5*tper
let fs_p = v(xq.tail) - v(inp)
let fs_n = v(xq.tail) - v(inn)
let fd_p = v(xq.dn) - v(inp)
let fd_n = v(xq.dp) - v(inn)
let fb_p = 0 - v(inp)
let fb_n = 0 - v(inn)
meas tran f1 max fs_p from=$&ts to=$&te
meas tran f2 max fs_n from=$&ts to=$&te
meas tran f3 max fd_p from=$&ts to=$&te
meas tran f4 max fd_n from=$&ts to=$&te
meas tran f5 max fb_p from=$&ts to=$&te
meas tran f6 max fb_n from=$&ts to=$&te
let fw = f1
if f2 > fw
  let fw = f2
end
if f3 > fw
  let fw = f3
end
if f4 > fw
  let fw = f4
end
if f5 > fw
  let fw = f5
end
if f6 > fw
  let fw = f6
end
let forward_mv = 1000*fw
echo "forward_mv = $&forward_mv"
.endc

.end
