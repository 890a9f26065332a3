* ==============================================================================
* clock_measures.spice   Settling time and decision window of clkgen
* ==============================================================================

* Read into the clock generator's bench circuit in place of its own control
* block. Clocks 1 to 3 are measured, with TEST low; clock 0 starts from the
* operating point. A measure that fails keeps its old value, so each edge
* is checked against its window and counted in stale_edges.

.control
set num_threads=1
save vdd clk p1 p1d p2 p2d rst
tran 0.1n 1.66u

let period = 390.625e-9
let middle = v(vdd)[0]/2
let high_min = 1
let reset_low_min = 1
let decide_min = 1
let stale = 0

let k = 1
repeat 3
  let start = k*period
  let half = (k + 0.5)*period
  let next = (k + 1)*period

  * phase 1 and the quantiser's reset
  meas tran p1_rise when v(p1)=$&middle rise=1 td=$&start
  meas tran p1_fall when v(p1)=$&middle fall=1 td=$&half
  meas tran p1d_rise when v(p1d)=$&middle rise=1 td=$&start
  meas tran p1d_fall when v(p1d)=$&middle fall=1 td=$&half
  meas tran rst_fall when v(rst)=$&middle fall=1 td=$&start
  meas tran rst_rise when v(rst)=$&middle rise=1 td=$&half

  * phase 2
  meas tran p2_rise when v(p2)=$&middle rise=1 td=$&half
  meas tran p2_fall when v(p2)=$&middle fall=1 td=$&next
  meas tran p2d_rise when v(p2d)=$&middle rise=1 td=$&half
  meas tran p2d_fall when v(p2d)=$&middle fall=1 td=$&next

  foreach edge p1_rise p1d_rise rst_fall
    if $edge < start or $edge > start + 20n
      let stale = stale + 1
    end
  end
  foreach edge p1_fall p1d_fall rst_rise p2_rise p2d_rise
    if $edge < half or $edge > half + 20n
      let stale = stale + 1
    end
  end
  foreach edge p2_fall p2d_fall
    if $edge < next or $edge > next + 20n
      let stale = stale + 1
    end
  end

  let high_p1 = p1_fall - p1_rise
  let high_p1d = p1d_fall - p1d_rise
  let high_p2 = p2_fall - p2_rise
  let high_p2d = p2d_fall - p2d_rise
  foreach value high_p1 high_p1d high_p2 high_p2d
    if $value < high_min
      let high_min = $value
    end
  end
  let reset_low = rst_rise - rst_fall
  if reset_low < reset_low_min
    let reset_low_min = reset_low
  end
  let decide = p2d_rise - rst_fall
  if decide < decide_min
    let decide_min = decide
  end

  let k = k + 1
end

let high_min_ns = high_min*1e9
let reset_low_ns = reset_low_min*1e9
let decide_to_dac_ns = decide_min*1e9
echo "high_min_ns = $&high_min_ns"
echo "reset_low_ns = $&reset_low_ns"
echo "decide_to_dac_ns = $&decide_to_dac_ns"
echo "stale_edges = $&stale"
rusage all
.endc
