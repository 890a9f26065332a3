* ==============================================================================
* segments.spice   The transient in segments, each continued from a checkpoint
* ==============================================================================
*
* Included after a control block that sets:
*   tstop    vector, the end of the run in seconds
*   keep     variable, the vectors to write (save list)
* It writes seg0, seg1, ... (wrdata tables of the kept vectors, local time)
* and segments.txt (each segment's start t0), which ampwell.waveform joins.
*
* Why: ngspice 45 retries a failed time step from the last Newton iterate of
* the failed attempt. The kit's MOS model runs through OSDI with no voltage
* limiting, so an attempt that diverges across a fast latch flip can leave
* NaN in that iterate, and then every smaller step fails ("Timestep too
* small"). The failure note on the modulator transient stopping with NaN has
* the runs. Every 1 us of simulated time the first segment pauses and writes
* its accepted solution as .ic lines (wrnodev). After a stop, ampwell.restart
* loads the same deck with that checkpoint as its initial state and its
* sources shifted by t0, and the run goes on from there, in segments of 2 us
* that each end with a checkpoint. (A deck with .ic lines cannot pause and go
* on: ngspice loads the .ic values again when it resumes.) The circuit, its
* models and every tolerance stay as they are. A run gives up after 50
* restarts, a limit by count.

.control
save $keep
set wr_singlescale
set wr_vecnames
shell PYTHONPATH=$ROOT python3 -m ampwell.restart start

* The loop's state is kept in variables, because a vector made by let after
* a transient belongs to that transient's plot and is gone after a restart.
set every     = 1e-6
set chainlen  = 2e-6
set chain     = 0
set segment   = 0
set restarts  = 0
set retries   = 0
set t0        = 0
set ckbase    = -1
set ckat      = 0
set step      = 1e-8
set nextcheck = $every
set stopat    = "$&tstop"
set segend    = $stopat
stop when time > $nextcheck
tran $step $stopat

set going = 1
while $going > 0
  let tl = time[length(time) - 1]
  let global = $t0 + tl
  if tl > $segend - 1e-12
    wrdata seg$segment $keep
    if global > $stopat - 1e-12
      * the run reached its end
      set going = 0
    else
      * a segment after a restart ended: go on from its last point
      wrnodev checkpoint.ic
      set ckbase = $t0
      set ckat = "$&tl"
      set retries = 0
      set t0 = "$&global"
      let tmp = $segment + 1
      set segment = "$&tmp"
      set step = 1e-8
      shell PYTHONPATH=$ROOT python3 -m ampwell.restart next --t0 $t0
      remcirc
      destroy all
      source restart.sp
      let tmp = $stopat - $t0
      if tmp > $chainlen
        let tmp = $chainlen
      end
      set segend = "$&tmp"
      tran $step $segend
    end
  else
    if $chain = 0 & tl > $nextcheck
      * a checkpoint of the first segment: the accepted solution at tl
      wrnodev checkpoint.ic
      set ckbase = $t0
      set ckat = "$&tl"
      delete all
      let tmp = tl + $every
      set nextcheck = "$&tmp"
      stop when time > $nextcheck
      resume
    else
      * a stop: continue from the last checkpoint
      wrdata seg$segment $keep
      if $restarts >= 50
        echo "error: the transient stopped at $&global s after $restarts restarts"
        set going = 0
      else
        if $ckbase < 0
          echo "error: the transient stopped at $&global s before its first checkpoint"
          set going = 0
        else
          let tmp = $ckbase + $ckat
          set t0 = "$&tmp"
          * a second stop before a new checkpoint retries with a shorter largest step
          let tmp = 1e-8/(2^$retries)
          set step = "$&tmp"
          let tmp = $retries + 1
          set retries = "$&tmp"
          let tmp = $restarts + 1
          set restarts = "$&tmp"
          let tmp = $segment + 1
          set segment = "$&tmp"
          set chain = 1
          delete all
          shell PYTHONPATH=$ROOT python3 -m ampwell.restart next --t0 $t0
          remcirc
          destroy all
          source restart.sp
          let tmp = $stopat - $t0
          if tmp > $chainlen
            let tmp = $chainlen
          end
          set segend = "$&tmp"
          tran $step $segend
        end
      end
    end
  end
end
echo "restarts = $restarts"
.endc
