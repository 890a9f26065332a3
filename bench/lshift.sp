lshift: level shifter across the supply crossings
* ==============================================================================
* lshift.sp   Level shifter testbench at both supply crossings
* ==============================================================================

.include ../ip/lshift.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* One shifter for each pair of supplies
* ------------------------------------------------------------------------------

* The bit comes from two inverters on vdd, as at the set-reset latch output,
* and q drives the D input of the capture flip-flop. The flip-flop has its own
* supply so that the idle current is the shifter's alone.
.subckt shiftpoint vss low=0.9 high=1.2
Vlow    vdd   0 {low}
Vhigh   vddd  0 {high}
Vcell   vcell 0 {high}
Vbit    bit_source 0 pulse(0 {low} 100n 1n 1n {100n - 1n} 200n)
Rbit    bit_source bit 50
Xbufan  db  bit vss vss sg13_lv_nmos w=0.5u l=0.13u
Xbufap  db  bit vdd vdd sg13_lv_pmos w=1u   l=0.13u
Xbufbn  d   db  vss vss sg13_lv_nmos w=0.5u l=0.13u
Xbufbp  d   db  vdd vdd sg13_lv_pmos w=1u   l=0.13u
Xshift  d db q vdd vddd vss lshift
Xcapture capq capqn vss q vcell vcell vss sg13g2_dfrbp_1
.ends shiftpoint

* weak pull-down against a strong keeper
Xweak    vss shiftpoint low=0.85 high=1.32
* strong pull-down against a weak keeper
Xstrong  vss shiftpoint low=1.0  high=1.08
* the supplies of the corner
Xcorner  vss shiftpoint low={vdd} high={vddd}

Vss    vss 0 0

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 1.05u

let errors = 0
let delay_worst = 0
let idle_worst = 0

foreach inst xweak xstrong xcorner
  let vlow  = v({$inst}.vdd)[0]
  let vhigh = v({$inst}.vddd)[0]
  let dmid  = vlow/2
  let qmid  = vhigh/2

  * q sampled 30 ns after each d edge and again just before the next one
  let edge = 0
  let bit_high = 1
  repeat 9
    let t_edge = 100n + edge*100n
    foreach offset 30n 95n
      let t_sample = t_edge + $offset
      meas tran q_sample find v({$inst}.q) at=$&t_sample
      if bit_high = 1
        if q_sample < 0.9*vhigh
          let errors = errors + 1
        end
      else
        if q_sample > 0.1*vhigh
          let errors = errors + 1
        end
      end
    end
    let edge = edge + 1
    let bit_high = 1 - bit_high
  end

  * delay from d at VDD/2 to q at VDDD/2, both edges
  meas tran delay_rise trig v({$inst}.d) val=$&dmid rise=2 targ v({$inst}.q) val=$&qmid rise=2
  meas tran delay_fall trig v({$inst}.d) val=$&dmid fall=2 targ v({$inst}.q) val=$&qmid fall=2
  if delay_rise > delay_worst
    let delay_worst = delay_rise
  end
  if delay_fall > delay_worst
    let delay_worst = delay_fall
  end

  * static current on vddd, late in a high and a low bit
  meas tran idle_high avg i(v.{$inst}.vhigh) from=750n to=795n
  meas tran idle_low avg i(v.{$inst}.vhigh) from=850n to=895n
  if abs(idle_high) > idle_worst
    let idle_worst = abs(idle_high)
  end
  if abs(idle_low) > idle_worst
    let idle_worst = abs(idle_low)
  end
end

let delay_ns = delay_worst*1e9
let idle_na = idle_worst*1e9
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "idle_na = $&idle_na"
.endc

.end
