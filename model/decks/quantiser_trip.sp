Quantiser trip points for the model
* ==============================================================================
* quantiser_trip.sp   Trip point after each previous decision
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/model/decks/quantiser_loads.spice

.param s1=0 s2=0 s3=0 s4=0

* Decision k starts at k*tper with rst falling; the first, from the
* operating point, is ignored. Slot k holds inp - inn for decision k and
* changes 20 ns into the reset phase before it.
vrst    rsts  0     pulse(0 {vdd} {thalf} 1n 1n {thalf-1n} {tper})
vip     ips   0     pwl(0 {cm+s1/2}
+ {1*tper+thalf+20n} {cm+s1/2} {1*tper+thalf+21n} {cm+s2/2}
+ {2*tper+thalf+20n} {cm+s2/2} {2*tper+thalf+21n} {cm+s3/2}
+ {3*tper+thalf+20n} {cm+s3/2} {3*tper+thalf+21n} {cm+s4/2})
vin     ins   0     pwl(0 {cm-s1/2}
+ {1*tper+thalf+20n} {cm-s1/2} {1*tper+thalf+21n} {cm-s2/2}
+ {2*tper+thalf+20n} {cm-s2/2} {2*tper+thalf+21n} {cm-s3/2}
+ {3*tper+thalf+20n} {cm-s3/2} {3*tper+thalf+21n} {cm-s4/2})

.control
set num_threads=1
save v(outp) v(outn)

* Decisions 1 to 4 take +big, test a, -big and test b, so test a follows a
* positive decision and test b a negative one. Each test halves its own
* interval. Only the sign is read, so the largest step is 2 ns.
let big   = 0.05
let neg   = -big
let range = 0.1
let steps = 13
set big = "$&big"
set neg = "$&neg"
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
  tran 2n 1757n
  rusage traniter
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
let trip_a = 1000*($lo_a + $hi_a)/2
let trip_b = 1000*($lo_b + $hi_b)/2
echo "trip_after_positive_mv = $&trip_a"
echo "trip_after_negative_mv = $&trip_b"
.endc

.end
