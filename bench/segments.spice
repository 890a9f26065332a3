* ==============================================================================
* segments.spice   The transient in segments, each continued from a checkpoint
* ==============================================================================
*
* Included after a control block that sets:
*   tstop    vector, the end of the run in seconds
*   keep     variable, the vectors to write (save list)
*   carry    variable, optional: files that the deck's own models read at
*            their start and rewrite as they run, kept with each checkpoint
* It writes seg0, seg1, ... (wrdata tables of the kept vectors, local time)
* and segments.txt (each segment's start t0), which ampwell.waveform joins.
*
* Why: ngspice 45 retries a failed time step from the last Newton iterate of
* the failed attempt. The kit's MOS model runs through OSDI with no voltage
* limiting, so an attempt that diverges across a fast latch flip can leave
* NaN in that iterate, and then every smaller step fails ("Timestep too
* small"). The failure note on the modulator transient stopping with NaN has
* the runs. The run is therefore a chain of segments of 4 us. Each one ends
* by writing its last solution as .ic lines (wrnodev), and the next one is the
* same deck loaded again by ampwell.restart, starting from those lines with
* every timed source shifted by t0. After a stop, the segment is run again
* from the checkpoint at its start with half the largest step (the first
* segment from the deck's own starting state, start.sp). The circuit, its
* models and every tolerance stay as they are. A run gives up after 50 such
* retries, a limit by count.
*
* Every segment is a separate transient because the modulator decks start
* from .ic lines (the integrators' summing nodes float at DC), and ngspice
* applies .ic lines again whenever a paused transient resumes, so a run
* cannot pause to write a checkpoint and go on. Each segment boundary costs
* about one second of parsing and an operating point held by the .ic lines.
* Each segment starts at a whole multiple of 4 us, so t0 passes through
* ngspice's variables without rounding. Each segment prints its Newton
* iterations and time points, which ampwell.speed adds up.

.control
* One thread per run: ngspice's default of two OpenMP threads took 39% more
* CPU time for 28% less wall time (failure note on CI time), and CI runs one
* simulation per core.
set num_threads=1
save $keep
set wr_singlescale
set wr_vecnames
set carrying = ""
if $?carry
  set carrying = "--carry $carry"
end
shell PYTHONPATH=$ROOT python3 -m ampwell.restart start $carrying

* The loop's state is kept in variables, because a vector made by let after
* a transient belongs to that transient's plot and is gone after a restart.
set chainlen  = 4e-6
set segment   = 0
set started   = 0
set restarts  = 0
set retries   = 0
set t0        = 0
set step      = 1e-8
set stopat    = "$&tstop"

set going = 1
while $going > 0
  * run the present segment, at most chainlen long
  let tmp = $stopat - $t0
  if tmp > $chainlen
    let tmp = $chainlen
  end
  set segend = "$&tmp"
  tran $step $segend
  rusage traniter accept rejected

  let tl = time[length(time) - 1]
  let global = $t0 + tl
  wrdata seg$segment $keep
  if tl > $segend - 1e-12
    if global > $stopat - 1e-12
      * the run reached its end
      set going = 0
    else
      * the segment reached its end: the next one starts from its last point
      wrnodev checkpoint.ic
      let tmp = $started + 1
      set started = "$&tmp"
      let tmp = $started*$chainlen
      set t0 = "$&tmp"
      set retries = 0
      set step = 1e-8
    end
  else
    * a stop: run the segment again from the checkpoint at its start
    let tmp = $restarts + 1
    set restarts = "$&tmp"
    let tmp = $retries + 1
    set retries = "$&tmp"
    let tmp = 1e-8/(2^$retries)
    set step = "$&tmp"
    if $restarts > 50
      echo "error: the transient stopped at $&global s after $restarts retries"
      set going = 0
    end
  end

  * load the deck of the next segment
  if $going > 0
    let tmp = $segment + 1
    set segment = "$&tmp"
    delete all
    if $started > 0
      shell PYTHONPATH=$ROOT python3 -m ampwell.restart next --t0 $t0 $carrying
      remcirc
      destroy all
      source restart.sp
    else
      shell PYTHONPATH=$ROOT python3 -m ampwell.restart first $carrying
      remcirc
      destroy all
      source start.sp
    end
  end
end
echo "restarts = $restarts"
.endc
