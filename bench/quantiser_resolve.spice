* ==============================================================================
* quantiser_resolve.spice   trip points and 1 mV resolve time
* ==============================================================================

.control
set num_threads=1
save v(vdd) v(rst) v(outp) v(outn) v(inp) v(inn) v(xq.tail) v(xq.dp) v(xq.dn) i(vip) i(vin) i(vdd)

let tper  = 390.625e-9
let thalf = tper/2
let big   = 0.05
let range = 0.1
let neg   = -big
set big = "$&big"
set neg = "$&neg"

* The search works in cells of 24.4 uV, those of 13 halvings of +/-0.1 V.
let cells = 4096
let first = 8

* ------------------------------------------------------------------------------
* Trip point search
* ------------------------------------------------------------------------------

* Decisions 1 to 4 take +big, test a, -big and test b, so test a follows a
* positive decision and test b a negative one. Each test starts at zero.
* While its decisions all fall on one side, it steps away from zero to 8
* cells and then to twice its distance, and after that it halves its own
* interval. Every test point lies on the grid of 13 halvings of the whole
* range, so the search ends in the same cell, in six transients for trip
* points within 0.39 mV. The trip point is the mean of the two.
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
  * A test that has found its cell runs again at the cell's lower bound, a
  * point on the grid, so test b keeps a test a before it.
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
  if open_a = 0
    let mid_a = lo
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
  if open_b = 0
    let mid_b = lo
  end

  let test_a = mid_a*range/cells
  let test_b = mid_b*range/cells
  alterparam s1 = $big
  alterparam s2 = $&test_a
  alterparam s3 = $neg
  alterparam s4 = $&test_b
  reset
  * 2 ns largest step: the search reads only the sign of each decision, as
  * in the offset bench; the resolve and current runs below keep 0.2 ns.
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
echo "trip search took $&count transients"
let trip_a = range*($lo_a + $hi_a)/(2*cells)
let trip_b = range*($lo_b + $hi_b)/(2*cells)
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
rusage totiter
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
.endc
