=============================
Ampwell Design Review Record
=============================

1 Scope
=======

The plan was read against the specification by reviewers who had no part in
it, working concrete cases at the worst corner with real loads. A second
reading of the plan added four cases on timing and on the strength of two
benches. Each finding below is given with its failing case, its severity, the
fix taken and the bench or run that covers it. A bench named here is a
sign-off bench of ``signoff/ampwell.toml`` unless it is a make target.

2 Findings
==========

Table 1 lists every finding. Severity S would fail a row or the loop, M would
lose margin or leave behaviour undefined.

.. list-table:: Table 1. Findings, fixes and coverage
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Body drive was taken to reverse the quantiser's sense. Wired that way
       the loop feedback is positive and both integrators rail.
     - S
     - OUTP is fed by the INN device and wins for INP > INN, giving D = 1.
       The CMFB pair follows the same rule.
     - ``quantiser`` prints ``sign_errors`` for +10 mV and -10 mV after each
       previous decision, held to zero by the row ``quantiser_sign``. The
       CMFB loop sign shows in ``ota_loop`` and ``startup``.
   * - S2
     - The CPU time of a 350-device deck with forced steps puts CI over three
       hours on two cores.
     - S
     - At most 350 devices at the top, no forced maximum step, at most
       1.2 CPU-seconds per clock at tt, 32 settling clocks in test mode.
     - ``make speed`` (20 clocks at tt) and the CI time, both in the README.
   * - S3
     - The winning quantiser output at VDD forward-biases the input device's
       drain junction to its well, drawing microamperes from OTA 2, and the
       latch draws crowbar current after the decision.
     - S
     - Input drains kept off the full-swing nodes, and the regeneration
       current shut off after the decision.
     - ``quantiser`` prints ``well_na`` (cycle-averaged, both decisions) and
       ``forward_mv`` at 85 C and 0.2 V common mode.
   * - S4
     - At ss_cold the OTA 1 tail leaves saturation with VCMI at 0.15 V, and
       a short-channel NMOS cannot load the body-driven CMFB pair.
     - S
     - VCMI = 0.10 V, input wells tied to the common source, long-channel
       CMFB loads.
     - ``ota_loop`` prints ``tail_vsd_mv`` and ``pair_vsd_mv`` at every
       corner, held by the rows ``ota_tail_headroom`` and
       ``ota_pair_headroom``.
   * - S5
     - The level shifter is never run at VDD 0.85 V with VDDD 1.32 V, where
       its pull-down must beat a strong keeper.
     - S
     - Sized for the worst crossing.
     - ``lshift`` runs both crossings at ss_cold and ff_hot, held by the row
       ``lshift_errors``.
   * - R1
     - A fast decision at ff_hot can flip D while the delayed phase 2 and the
       DAC gates are still on, pulling charge from the first virtual ground.
     - S
     - The quantiser reset falls only after phase 2 delayed and the DAC
       gates are off.
     - ``clkgen`` prints ``dac_hold_ns`` (DAC gates off to reset falling),
       held positive at every corner by the row ``dac_hold``.
   * - R2
     - With one delayed phase 1 for all sampling switches, TEST either stops
       integrator 2 or leaves the inputs connected.
     - S
     - A separate phase for the input switches, gated by NOT TEST, with the
       ungated phase kept for integrator 2 and a gated one for the test
       switches.
     - ``clkgen`` prints ``test_errors``, held to zero by the row
       ``clock_test_gating``, and ``testmode`` (below).
   * - R3
     - The test-mode bench passes when TEST fails to disconnect the inputs,
       because it only compares the code with the bits counted.
     - S
     - ``testmode`` holds +0.5 of full scale at the pins.
     - ``testmode`` prints ``abs_code_lsb``, held by the row
       ``test_isolation``.
   * - R4
     - The resolve bench can time a wrong decision, or an overdrive larger
       than 1 mV where the trip point is offset.
     - S
     - The bench finds the trip point at each common mode and applies 1 mV
       either side of it after each previous decision.
     - ``quantiser`` prints ``resolve_ns`` as the slowest correct decision
       and a large value when the wrong output wins.
   * - M1
     - The noise budget left out distortion.
     - M
     - Cs1 = 2 pF, Cf1 = 6 pF, harmonics at most -90 dBc.
     - ``model`` holds the peak SNDR, with the OTAs' gain over their swing,
       their settling, kT/C and the OTA 1 noise estimate, at every corner
       (row ``peak_sndr``), and ``agreement`` holds the model to the
       transistors (row ``model_agreement``).
   * - M2
     - A tone that is not coherent reads tens of dB low.
     - M
     - Every spectrum uses a coherent tone.
     - ``model`` reads the 53-cycle tone in 65,536 samples. The unit tests
       hold the ideal loop to the plan's SQNR within 1 dB for the 53, 101,
       157 and 211-cycle tones, and read a sine of known SNR within 0.2 dB.
   * - M3
     - The phase-high budget fell under 175 ns.
     - M
     - Gap capped at 12 ns.
     - ``clkgen`` prints ``high_min_ns`` and ``gap_max_ns``.
   * - M4
     - The capture setup of testctl is about 35 ns at ss, not 40 ns.
     - M
     - Setup stated as at least 30 ns after D settles through the level
       shifter.
     - ``lshift`` prints ``delay_ns``.
   * - M5
     - The up/down code is always even and uncertain by about two counts.
     - M
     - Stated in the datasheet's tester procedure.
     - ``testmode`` decodes the code. ``logic`` checks every shifted-out
       code against the code that the model computes from the same bits
       (row ``logic_bench``).
   * - M6
     - The sign of x2 = 0 was undefined.
     - M
     - x2 >= 0 gives +1 in the model.
     - A unit test of the model's loop, ideal and non-ideal, decides +1 at
       x2 = 0.
   * - M7
     - The set-reset latch can start metastable.
     - M
     - Benches start with CLK high and ignore D before the first falling
       edge.
     - Every top-level bench.
   * - M8
     - TEST falling mid-count was undefined.
     - M
     - It aborts the count, clears the counter and leaves TDONE low.
     - ``logic`` drops TEST mid-count and mid-shift, raises it again, and
       asserts RST_N in every state, each followed by a full run (row
       ``logic_bench``).
   * - M9
     - The clock's duty-cycle limits were not stated.
     - M
     - Given in the datasheet's operating conditions.
     - ``duty`` runs the whole modulator at tt with 40% and 60% CLK duty,
       and ``duty_clkgen`` the clock generator at every corner from 40% to
       60%. The phase high time holds its 175 ns target from 48% to 51.5%,
       which sets the datasheet's CLK high and low times.
   * - R5
     - Every top-level deck can stop with "Timestep too small" after tens to
       hundreds of clocks, at every corner. ngspice names the first node of
       its matrix, ibias. A Newton attempt across a fast latch flip diverges,
       the kit's MOS model (OSDI, no voltage limiting) turns the divergent
       iterate into NaN, and ngspice retries every smaller step from it.
     - S
     - The DC, start-up and long decks run as a chain of 4 us transients,
       each started from the last solution of the one before, with the same
       deck and its sources shifted in time (``bench/segments.spice``,
       ``ampwell.restart``); after a stop the segment runs again from its
       start. No circuit or model changes. signoff voids a run that logged
       the stop, so those rows are "tool:" rows of the pending list and
       ``make topcheck`` holds them from the joined segments. The test-mode
       deck, with the RTL in Icarus, cannot go on and still stops.
     - ``make topcheck`` in ``make test`` (every DC and start-up run at every
       corner), ``make sweep``, ``make long``. The failure note on the
       modulator transient stopping with NaN records the runs and the check
       of a continued run against the one it replaces.
   * - R6
     - The event-driven bridges into the RTL about double the accepted time
       points of a deck, even when their input never changes.
     - M
     - The DC, start-up and speed decks carry testctl's bit path as the
       sg13g2_stdcell flip-flops it maps to. Only the test-mode deck runs the
       RTL through d_cosim.
     - ``make speed`` prints Newton iterations per clock for the analog
       blocks alone, with the bit path and with the RTL.
   * - R7
     - An input bridge with a band between its thresholds hands X to Icarus,
       which counts 0 to X and X to 1 as two rising CLK edges.
     - S
     - One threshold at half VDDD on every input bridge.
     - ``testmode`` prints ``tdone_edge_error``, held to zero by the row
       ``test_done_edge``.
   * - R8
     - The bootstrapped switch's oxide target was VDD. The limit is the kit's
       1.2 V rating for sg13_lv devices.
     - M
     - The target is 1.2 V across every gate oxide of the switch.
     - ``switches`` prints the worst gate-oxide voltage of every device of
       the switch, held by the row ``boot_oxide``.
   * - R9
     - The integrators' summing nodes have no DC path. The operating point
       that ngspice finds has the input pairs off, both integrators at VDD
       and the quantiser metastable, and at ss_cold none is found at all.
       Runs that start there read wrong for their first 200 clocks.
     - S
     - The modulator decks start from .ic lines on the summing nodes (0.1 V,
       the level of VCMI) and on the decision. Each run is therefore a chain
       of separate transients, because ngspice applies .ic lines again when
       a paused transient resumes.
     - ``dc_neg``, ``dc_zero`` and ``dc_pos`` at every corner through
       ``make topcheck``. The failure note on the modulator decks starting
       with both integrators at VDD has the runs. The switches bench starts
       its floating Cs1 plates from .ic lines in the same way, so its
       operating point no longer needs ngspice's transient fallback.
   * - R10
     - The bit-path flip-flops' nodes carry under 1 fC, below ngspice's
       default chgtol, so a long step across a quantiser decision can leave
       a flip-flop in its other state with no clock edge. DOUT then differs
       from the loop's decision.
     - S
     - The DC decks read the decision at the bit, where the capture
       flip-flop samples it, and print ``dout_mismatches``, the clocks in
       which DOUT differs. chgtol 1e-16 removed the flips but cost more than
       twice the Newton iterations.
     - ``dc_neg``, ``dc_zero`` and ``dc_pos`` at every corner; the failure
       note on false flip-flop flips has the runs.
   * - C1
     - The test-mode rows stood as tool rows with no own check: the
       test-mode run stopped after about 97 of 1068 clocks and could not go
       on, because Icarus cannot start twice in one ngspice process.
     - S
     - bench/testmode.sp runs as the chain of segments with testctl through
       Verilator, its registers carried across each boundary by a bench
       wrapper, which the unit tests hold to an uninterrupted run. It takes
       about 60 CPU-minutes, so CI keeps the Icarus deck and the chain runs
       in ``make testmode-full``.
     - ``make testmode-full`` on the decks of commit b247a9d: TDONE on edge
       1058, code 0 against 0 counted, every test-mode row met. At ss_cold
       and ff_hot on the decks of commit 6e12d86 the same, outside the rows.
   * - C2
     - DOUT differed from the bit in 3 to 5 of 287 clocks in runs at the
       default charge tolerance, each change 38 ns to 76 ns after a rising
       CLK edge. The rows read the bit upstream, so no figure held the
       product's output, and the same mechanism could flip the set-reset
       latch or the level shifter.
     - S
     - ``make dout`` (outside CI) runs the DC deck at chgtol 1e-16 at the
       input of each DC bench, one corner each, and holds the set-reset
       latch, the bit and DOUT to the quantiser's decision.
     - ``make dout`` at commit 9ea19c0: every count 0 at ss_cold, tt and
       ff_hot (failure note on false flip-flop flips).
   * - C3
     - With DC inputs of 0.7 to 0.8 of full scale at 0.85 V the first
       integrator leaves the swing over which OTA 1's gain is held, so a
       model with one gain figure would misplace the peak SNDR.
     - M
     - The model's integrators take the OTA's static transfer over its
       output swing from a DC sweep at the same corner, and clip where the
       OTA's outputs do.
     - ``model`` and ``agreement`` at every corner.
   * - C4
     - CI spent 160 CPU-minutes on 8 cores with the test-mode run cut
       short. CI's limit is 120 minutes, and a machine may have 2 cores.
     - S
     - qoffset searches the grid of ten halvings at a 2 ns largest step,
       stepping out from zero before it halves, and the quantiser's own
       configuration runs the trip search and resolve run alone. Every deck
       runs on one ngspice thread and the modulator's configuration runs at
       most three simulations at once (failure note on CI time). No row,
       corner or sample count changed.
     - ``.ci/run`` prints the core count and the CPU time of the whole run:
       ``.ci/run`` of commit b71f55d took 162 CPU-minutes (9723 s user)
       and 3238 s wall on 8 cores, green; that of commit 0bcd0c1 took 194,
       and the run of commit f9393d8, with eight simulations at once, 240.
   * - C5
     - The agreement bench ran the dc_pos deck again at each corner, the
       same 288 clocks to the same Newton iteration, about a sixth of CI's
       CPU time.
     - M
     - Where the sign-off run held the dc_pos run at the same corner, with
       the same subcircuits, header and input, the agreement read its
       bitstream; otherwise it simulated its own. A fault on the model still
       reruns no transistor run. This fix was withdrawn by D4.
     - ``agreement`` prints which run it read; unit tests hold the deck
       comparison. In ``.ci/run`` of commit f9393d8 all three agreement runs
       read their dc_pos runs and gave density_delta 0.000000, 0.000061 and
       0.000182, as their own runs had.
   * - D1
     - After the input pair grew to 150 um by 1.5 um, OTA 1's cross-coupled
       pair cancelled 79% of the first-stage output conductance at tt and
       94% at ff, 0 C, 0.85 V, a crossing that no corner ran. There, with
       the kit's mismatch, the DC gain at the operating point was negative
       in 4 of 30 samples for OTA 1 and 3 of 30 for OTA 2, and ota_loop
       read a positive gain in dB because it took the magnitude. A first
       stage that latches when the loop's gain collapses can hang the
       integrator.
     - S
     - The pair is 0.44 um wide, so it cancels at most 74.2% at that
       crossing, also with wcs passives, and 44% to 56% at the corners. ota_loop prints each OTA's
       cancellation and its DC gain with its sign. OTA 1 gives up 3 to
       4 dB of gain when hot, and at ff, 85 C, 0.85 V it is 56.7 dB
       against the 60 dB target, which stays pending after four attempts
       (OTA failure note, section 11).
     - Rows ``ota1_cancellation`` and ``ota2_cancellation`` at every
       corner and at ff, 0 C, 0.85 V, and ``ota1_gain_sign`` and
       ``ota2_gain_sign`` over 30 samples there (at least 1000 V/V). On
       the old pair the same rows read 94.5% and -84700 V/V.
   * - D2
     - The common-mode margin was read at ncm with cms held, where the
       outer common-mode loop through Cf and the input pair is positive
       with gain above one. The return ratio then has a right-half-plane
       pole, its raw margin was 426 deg, and the bench printed it modulo
       360 as 65 deg, which is not a Nyquist margin.
     - M
     - ota_loop's post command splits each OTA copy at its second-stage
       drains, where every common-mode loop passes, and reads the margin
       from a common-mode double injection there, with no modulo. It
       fails where the loop is not negative at low frequency. A charge
       kicked onto both outputs gives the settling as a second view.
     - ``ota_loop`` at every corner: 83 deg to 89 deg, rows ``ota1_cm_pm``
       and ``ota2_cm_pm``; kick settling to 1% in 458 ns to 610 ns with
       8% to 11% overshoot (OTA failure note, section 12).
   * - D3
     - The agreement figure, ones density at +0.5 of full scale, is set by
       charge balance: ten times the OTA noise, 40 dB less gain, or a sixth
       of the bandwidth with a quarter of the slew rate each moved the model
       by less than 0.01, so the row did not check what sets the peak SNDR.
     - M
     - The agreement bench also steps the model one clock at a time from
       the transistor run's own integrator states, decision and input, and
       prints the rms and mean residual of x1 and x2. Each row's limit is
       the residual that the smallest OTA gain, settling or slew error
       costing 1 dB of the model's peak SNDR makes in its own integrator
       (``make residual-limit``). The model's settling time and decision
       window come from a clkgen run at the same corner, and its peak SNDR
       is the highest mean of eight seeds.
     - Rows ``agreement_residual_x1`` (0.42 mV) and
       ``agreement_residual_x2`` (4.95 mV) at every corner. ``make
       fault-residual`` applies the planted Miller fault to a copy: x1
       42.0 mV and x2 78.1 mV at tt, commit f7e7445 (model failure note).
   * - D4
     - The agreement bench read the dc_pos bench's run of the same
       sign-off run (C5). Benches share no results.
     - M
     - The agreement simulates its own 288-clock run through the segment
       chain, saving both integrators' outputs, and C5 is withdrawn.
     - ``agreement`` at every corner in ``.ci/run``; about 10 CPU-minutes a
       corner (failure note on CI time, section 13).
   * - D5
     - The test-mode rows were met by ``make testmode-full`` on the decks of
       commit b247a9d, 25 commits before the OTA resize, and the present
       netlist had not reached TDONE.
     - M
     - ``make testmode-full`` was run at tt, ss_cold and ff_hot on the
       netlist with the gain boost of D1.
     - ``make testmode-full TESTMODE_CORNERS="tt ss_cold ff_hot"`` on the
       decks of commit f93728a: TDONE on edge 1058 and code 0 against 0
       counted at every corner, with 1, 0 and 2 segments run again
       (datasheet, run T3).
