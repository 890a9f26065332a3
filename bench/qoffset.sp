Ampwell quantiser offset bench
* ==============================================================================
* qoffset.sp   quantiser offset at mid-rail common mode
* ==============================================================================

.include ../ip/quantiser.spice
.include ../ip/qlatch.spice

.param cm    = {vdd/2}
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
save v(outp) v(outn)

* The search works in cells of 0.39 mV, those of ten halvings of +/-0.2 V,
* far below the spread of the offsets that the sigma is taken from.
let big   = 0.3
let range = 0.2
let cells = 512
let first = 8
let neg   = -big
set big = "$&big"
set neg = "$&neg"

* ------------------------------------------------------------------------------
* Trip point search
* ------------------------------------------------------------------------------

* Decisions 1 to 4 take +big, test a, -big and test b, so test a follows a
* positive decision and test b a negative one. Each test starts at zero.
* While its decisions all fall on one side, it steps away from zero to 8
* cells and then to twice its distance, and after that it halves its own
* interval. It ends in the same cell as ten halvings of the whole range, in
* about six transients for offsets of a few millivolts. The offset is the
* mean of the two trip points.
let lo = -cells
let hi = cells
set lo_a = "$&lo"
set hi_a = "$&hi"
set lo_b = "$&lo"
set hi_b = "$&hi"
let open  = 1
let count = 0
while open > 0
  * Comparisons in let take gt and or, because > there redirects to a file.
  * A test that has found its cell is run again at the cell's centre, so
  * test b keeps a test a before it.
  let lo = $lo_a
  let hi = $hi_a
  let open_a = hi - lo gt 1
  let mid_a = (lo + hi)/2
  if lo >= 0 & hi = cells
    let out = 2*lo
    if out < first
      let out = first
    end
    if out < mid_a
      let mid_a = out
    end
  end
  if lo = -cells & hi <= 0
    let out = 2*hi
    if out > -first
      let out = -first
    end
    if out > mid_a
      let mid_a = out
    end
  end

  let lo = $lo_b
  let hi = $hi_b
  let open_b = hi - lo gt 1
  let mid_b = (lo + hi)/2
  if lo >= 0 & hi = cells
    let out = 2*lo
    if out < first
      let out = first
    end
    if out < mid_b
      let mid_b = out
    end
  end
  if lo = -cells & hi <= 0
    let out = 2*hi
    if out > -first
      let out = -first
    end
    if out > mid_b
      let mid_b = out
    end
  end

  let test_a = mid_a*range/cells
  let test_b = mid_b*range/cells
  alterparam s1 = $big
  alterparam s2 = $&test_a
  alterparam s3 = $neg
  alterparam s4 = $&test_b
  reset
  * 2 ns largest step: each test reads only the sign of the decision at a
  * fixed time. A 10 ns step took a third fewer Newton iterations, but one
  * of the 90 samples in CI then stopped with "Timestep too small" (failure
  * note on CI time).
  tran 2n 1757n
  rusage totiter
  let dq = v(outp) - v(outn)
  meas tran ya find dq at=976e-9
  meas tran yb find dq at=1757e-9
  if open_a > 0
    if ya > 0
      set hi_a = "$&mid_a"
    else
      set lo_a = "$&mid_a"
    end
  end
  if open_b > 0
    if yb > 0
      set hi_b = "$&mid_b"
    else
      set lo_b = "$&mid_b"
    end
  end
  destroy all
  let count = count + 1
  let open = ($hi_a - $lo_a gt 1) or ($hi_b - $lo_b gt 1)
end

* A trip point in an end cell means the search never bracketed it
let trip_a = range*($lo_a + $hi_a)/(2*cells)
let trip_b = range*($lo_b + $hi_b)/(2*cells)
echo "trip points $&trip_a V after a positive decision and $&trip_b V after a negative one, $&count transients"
let edge = 0.99*range
if abs(trip_a) > edge | abs(trip_b) > edge
  echo "trip point outside +/- $&range V"
  let offset_mv = 1e4
else
  let offset_mv = 500*(trip_a + trip_b)
end
echo "offset_mv = $&offset_mv"
.endc

.end
