# Ampwell

Ampwell is a second-order, fully differential switched-capacitor delta-sigma
modulator for IHP SG13G2, running from a 0.9 V analog rail (0.85 V to 1.0 V,
0 °C to 85 °C). It is the readout channel of a low-power sensor chip: a
2.56 MHz clock, an oversampling ratio of 128 and a 10 kHz signal band. Its
1-bit quantiser is body-driven. The input PMOS pair has its gates at ground
and takes the second integrator's outputs on its n-wells, so the quantiser
accepts the mid-rail integrator output with no level shifter, after M.
Maymandi-Nejad and M. Sachdev, "1-bit quantiser with rail to rail input range
for sub-1 V ΔΣ modulators", Electronics Letters, 2003 (section Proposed
quantiser circuit).

Every block is a hand-written SPICE subcircuit on the kit's devices. The
test-mode logic (`rtl/testctl.sv`) acts in every top-level bench: in the DC,
start-up and agreement runs, where TEST is low, as the sg13g2_stdcell
flip-flops that its bit path maps to, and in the test-mode runs as its RTL
inside ngspice through `d_cosim`. A Python model of the loop (`model/`)
takes its parameters from block simulations at each corner and gives the
peak SNDR. That figure is an upper estimate, because the model leaves out
switch distortion, the summing nodes' current noise, the quantiser's
kickback onto x2 and the references' settling; the agreement bench holds
the model's integrator steps to a transistor run clock by clock.

## 1 Block Diagram

The loop is the Boser-Wooley structure with two delaying integrators
(a1 = 1/3, a2 = 1/2) and the DAC sharing the sampling capacitors.

```
           VREFP VREFN                 VREFP VREFN
              |   |                       |   |
           +--+---+--+                 +--+---+--+
           |  dacsw  |                 |  dacsw  |
           +----+----+                 +----+----+
 INP/INN        |  Cs1 2 pF    x1           |  Cs2 0.25 pF  x2
 --> bootsw --->+---||---> ota -----> bootsw+---||---> ota ----+
 VCM --> bootsw (TEST)     Cf1 6 pF                  Cf2 0.5 pF |
                                                                v
                 D, DB <------ qlatch <------ quantiser (body-driven)
                   |
                   +--> lshift --> BIT --> testctl --> DOUT, SDO, TDONE
 CLK, TEST --> clkgen --> p1, p1d, p1di, p1dt, p2, p2d, rst
 IBIAS --> bias --> ota1, ota2, quant currents, VCMI
```

## 2 Results

Table 1 gives the figures with the run that made each. Figures marked (d)
come from `signoff sim signoff/ampwell.toml BENCH --corner C` at commit
6e12d86, one run folder per run, with the extracted quantiser and every
other block from its schematic; the DC and start-up figures were read from
the joined segments by `python3 -m ampwell.post` of that commit, because
signoff gives none for a run that stopped and went on. The ones density is
that of the bit that the capture flip-flop samples (see below). Figures marked (a)
come from `signoff sim` of ota_loop, with its post command, and ota_offset
(30 samples) on the OTA of commit f93728a, schematic. The quantiser's own figures come from `make test` on
commit 7eb37f9 in a fresh clone (SIGNOFF PASS on `signoff/quantiser.toml`,
extracted layout); at commit 2341b7d its searches moved to a 2 ns largest
step, which moved trip points by one search step at most (the CI-time
failure note). Figures marked "earlier run" come from the sign-off run of
commit da4585d. Figures marked (c) come from `.ci/run` of commit e51c7a8 in a
fresh clone with an empty HOME (signoff's report of `signoff run
signoff/ampwell.toml`, and `make topcheck` for the DC and start-up rows,
read from the joined segments): the model's figures come from block
simulations of the extracted quantiser and the schematic OTAs, and the
agreement's own transistor run simulates the extracted quantiser and every
other block from its schematic. (t) is `make testmode-full TESTMODE_CORNERS="tt ss_cold ff_hot"` on the decks of commit f93728a,
the test-mode deck to TDONE with testctl through Verilator, read from the
joined segments. A single bench reruns with `make BENCH CORNER=...`.

| Figure | Limit | tt | ss_cold | ff_hot | Make target |
|---|---|---|---|---|---|
| Ones density error at -0.5 of full scale | at most 0.02 | 0.000061 (c, 4 restarts) | 0.000182 (c, 4 restarts) | 0.000303 (c, 4 restarts) | `make dc_neg` |
| Ones density error at zero input | at most 0.02 | 0.000000 (c, 1 restart) | 0.000000 (c, 1 restart) | 0.000000 (c) | `make dc_zero` |
| Ones density error at +0.5 of full scale | at most 0.02 | 0.000061 (c, 1 restart) | 0.000182 (c, 9 restarts) | 0.000303 (c, 2 restarts) | `make dc_pos` |
| Power from every supply, reference and bias source | at most 250 uW | 121.3 uW (c) | 110.1 uW (d) | 144.3 uW (d) | `make dc_zero` |
| Test-mode code against the bits it counted | 0 LSB | 0 (t, 1 restart); CI's Icarus deck stops (pending) | 0 (t, no restart) | 0 (t, 2 restarts) | `make testmode-full` |
| TDONE edge against testctl's sequence | 0 edges | 0, edge 1058 (t) | 0, edge 1058 (t) | 0, edge 1058 (t) | `make testmode-full` |
| Test-mode code with +0.5 of full scale at the pins | at most 8 LSB | 0 (t) | 0 (t) | 0 (t) | `make testmode-full` |
| Peak SNDR in 10 kHz, model with extracted quantiser parameters, highest mean of 8 seeds (an upper estimate) | at least 72 dB (stretch 80 dB) | 81.43 dB at -4.0 dBFS, spread 0.36 dB (c) | 81.83 dB at -4.0 dBFS, spread 0.57 dB (c) | 81.36 dB at -4.0 dBFS, spread 0.50 dB (c) | `make model` |
| OTA 1 in-band input noise, an estimate from .noise (model bench) | at most 8.8 uV (plan's budget) | 7.99 uV (c) | 7.86 uV (c) | 8.65 uV (c) | `make model` |
| Model against transistors, ones density at +0.5 of full scale | at most 0.01 | 0.000061 (c, 1 restart) | 0.000000 (c, 9 restarts) | 0.000121 (c, 2 restarts) | `make agreement` |
| Model against transistors, rms one-step residual of x1 and of x2 | at most 0.42 mV and 4.95 mV (project) | 0.163 and 3.08 mV (c) | 0.162 and 3.43 mV (c) | 0.342 and 3.57 mV (c) | `make agreement` |
| testctl bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 (c) | | | `make logic` |
| testctl routed violations, worst setup and hold slack, 5% derate | 0, at least 0 ns | 0; 30.044 and 0.294 ns slow, 30.028 and 0.125 ns fast (c) | | | `make flow` |
| Output common modes settled after the supply ramp | at most 20 us | 1.52 us (c) | 2.69 us (c) | 0.35 us (c) | `make startup` |
| 1 mV resolved, slowest over common mode, extracted | at most 150 ns (design target 50 ns at ss_cold) | 51.2 ns | 46.0 ns | 82.8 ns | `signoff run signoff/quantiser.toml` |
| Quantiser DRC errors and LVS, extracted | 0, match | 0, 23 devices and 8 ports match | | | `signoff run signoff/quantiser.toml` |
| Quantiser offset sigma, 30 samples, extracted | at most 40 mV | 5.80 mV (c) | 5.62 mV (c) | 6.05 mV (c) | `make qoffset` |
| Wrong decisions at +10 mV and -10 mV, extracted | 0 | 0 at every corner | | | `make quantiser` |
| Forward bias to an input well, 0.2 V common mode, extracted | at most 350 mV at ff_hot | | | 266.5 mV | `make quantiser CORNER=ff_hot` |
| Well current per input at 85 C, 0.2 V common mode, extracted | at most 200 nA (stretch) | | 0.54 nA, worst of all three corners | | `make quantiser` |
| OTA 1 offset sigma, 30 samples | at most 1.5 mV | 0.46 mV (a) | 0.46 mV (a) | 0.46 mV (a) | `make ota_offset` |
| OTA 1 output common mode off VCM, worst of 30 samples | at most 30 mV | 21.9 mV (a) | 21.8 mV (a) | 22.8 mV (a) | `make ota_offset` |
| OTA 2 DC gain, lowest over its swing | at least 60 dB | 65.4 dB (a) | 64.3 dB (a) | 60.9 dB (a) | `make ota_loop` |
| OTA 1 and OTA 2 differential phase margin | at least 55 deg | 68.9 and 83.6 deg (a) | 76.8 and 85.9 deg (a) | 59.3 and 81.1 deg (a) | `make ota_loop` |
| OTA 1 and OTA 2 common-mode phase margin, broken at the second-stage drains | at least 45 deg | 86.7 and 83.4 deg (a) | 88.5 and 82.3 deg (a) | 87.1 and 86.0 deg (a) | `make ota_loop` |
| Input-pair tail and pair VSD, worse OTA | at least 150 mV | 414 and 217 mV (a) | 313 and 213 mV (a) | 580 and 218 mV (a) | `make ota_loop` |
| OTA 1 and OTA 2 gain-boost cancellation | at most 75% (project) | 56.1% and 54.7% (a) | 47.2% and 44.4% (a) | 55.2% and 49.1% (a); 71.5% and 73.2% at 0 C, 0.85 V | `make ota_loop` |
| OTA 1 and OTA 2 DC gain with its sign, worst of 30 samples at ff, 0 C, 0.85 V | at least 1000 V/V (project) | | | 2729 and 2303 V/V (a) | `make ota_loop CORNER=ff_hot` |
| Common-mode kick settling to 1%, OTA 1 and OTA 2 | none (a view of the margin) | 474 and 576 ns (a) | 508 and 610 ns (a) | 458 and 564 ns (a) | `make ota_loop` |
| Bootstrapped switch on-resistance | at most 2 kohm | 0.19 kohm | 0.30 kohm | 0.16 kohm | `make switches` |
| Worst gate-oxide voltage of the bootstrapped switch | at most 1.2 V | 0.95 V | 0.88 V | 1.01 V | `make switches` |
| Reference switch on-resistance | at most 3 kohm | 1.10 kohm (earlier run) | 2.10 kohm (earlier run) | 0.66 kohm | `make switches` |
| Well junction estimates against the kit's diode | within 25% | | 3.6% | | `make wells CORNER=ss_cold` |

Every top-level transient can stop with "Timestep too small" after tens to
hundreds of clocks, at any corner. A Newton attempt across a fast latch flip
diverges, the kit's MOS model (compiled through OSDI, with no voltage
limiting) turns the divergent iterate into NaN, and ngspice retries every
smaller step from it. The DC, start-up, sweep and long decks therefore run
as a chain of 4 us transients, each started from the last solution of the
one before with the same deck and its sources shifted in time, and a
segment that stops runs again from its start (`bench/segments.spice`,
`ampwell.restart`). Nothing in the circuit or its models changes, and a
continued run was checked against the run it replaces. signoff voids every
run whose log holds the stop, also one that went on to its end, so these
rows stand in `signoff/pending` as "tool:" rows, and `make topcheck` (part
of `make test`) holds each of them to its limit from signoff's own run
folders. The failure note on the modulator transient stopping with NaN
gives the runs.

The test-mode deck `bench/testmode.sp` runs the same chain with testctl
through Verilator (`ngspice vlnggen`, built by `make rtl`). A wrapper
(`bench/testctl_segment.v`) writes testctl's registers and the CLK and RST_N
levels at every change, and loads them when the next segment starts, so a
segment that runs again starts from the registers of its checkpoint. The
unit tests hold the wrapper, cut in the count and in the shift, to an
uninterrupted run of testctl clock by clock, and check the bit order of
each vector port. That deck reached TDONE and the last bit in run (t); the
Verilator bridges cost 1638 iterations per clock on the 20-clock speed deck
against 1654 for Icarus's (failure note on the test-mode logic through Verilator across segments). That is more than CI's time
holds beside the other runs, so CI runs `bench/testmode_icarus.sp`, with
testctl in Icarus, which cannot start twice in one ngspice process and
stops, and `make testmode-full` runs the chain and holds the three
test-mode rows with `ampwell.topcheck`. The rows are set at tt; at the
other corners the target prints the figures. In run (t) every corner
reached TDONE on edge 1058 with code 0 against 0 counted, after 1, 0 and 2
segments ran again, in 48 to 52 minutes on one core each (1637 to 1768
Newton iterations per clock). `make testcount` gives the count's own
uncertainty on the ideal loop, which the datasheet states.

`make dout` runs the DC deck at chgtol 1e-16, at which the flip-flops'
sub-femtocoulomb nodes come under the truncation-error control, once at
each corner at the input of one DC bench. In its runs at commit 9ea19c0 the
set-reset latch, the bit and DOUT agreed with the quantiser's decision in
every clock (ones error at DOUT 0, 0 and 0.000484), at 733k, 680k and 612k
Newton iterations, against 300k to 400k for the DC runs at the default
tolerance in CI (failure note on false flip-flop flips).

The modulator decks start from .ic lines on the integrators' summing nodes,
which have no DC path, and on the decision; with node sets alone the
operating point had both integrators at VDD (failure note on the modulator
decks starting with both integrators at VDD). The DC decks read the decision
at the bit, where the capture flip-flop samples it, because the bit-path
flip-flops can flip with no clock edge in the simulation; they print
dout_mismatches, the clocks in which DOUT differs (failure note on false
flip-flop flips). In the runs (d) DOUT differed in 1 to 8 of 287 clocks,
most at ss_cold, where VDDD is 1.08 V. In earlier runs (commit dbb7a68) the
four that were read one by one were flips with no clock edge.

`make sweep` runs the whole modulator at tt for eight DC inputs from -0.9 to
+0.9 of full scale. Table 2 gives each ones error from `signoff sim
signoff/ampwell.toml sweep --corner tt --at fs=...` on the decks of commit
dbb7a68 (extracted quantiser, other blocks schematic), read from the joined
segments by `ampwell.post` of commit c57fd3f; every run reached its end. The
run of commit f7f0cab, which started from an operating point with both
integrators at VDD and read DOUT, gave errors up to 0.041.

| Input, of full scale | -0.9 | -0.643 | -0.386 | -0.129 | 0.129 | 0.386 | 0.643 | 0.9 |
|---|---|---|---|---|---|---|---|---|
| Ones density | 0.0503 | 0.1787 | 0.3072 | 0.4356 | 0.5644 | 0.6928 | 0.8213 | 0.9497 |
| Ones error | 0.00033 | 0.00016 | 0.00017 | 0.00012 | 0.00012 | 0.00017 | 0.00016 | 0.00027 |
| Segments that stopped and ran again | 0 | 1 | 2 | 3 | 3 | 0 | 0 | 0 |
| Clocks in which DOUT differs | 1 | 1 | 1 | 2 | 1 | 3 | 2 | 0 |

The power figure is the average over the 256 weighted clocks of every bench
source: VDD (which also feeds the 10 uA bias source), VDDD, VCM, VREFP,
VREFN, the inputs, CLK and TEST. In the DC decks testctl's bit path runs as
the sg13g2_stdcell flip-flops it maps to, on VDDD, so their power is in the
figure.

The well junctions of the OTA, the quantiser's input wells and the
bootstrapped switch's isolated p-well are held as the kit's parasitic
capacitance. The quantiser's are placed at the level above it, because its
extraction does not carry them. The bench `wells` measures the kit's diode
at every well size and bias and holds the estimates within 25% of it.

The block benches were also run at the crossings that the corners leave out
(`make crossings`, outside CI), and `doc/crossings.rst` gives the results.

## 3 Getting Started

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13, Verilator, Yosys with read_slang, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make, Python 3 with numpy, scipy,
matplotlib and pytest, KLayout's Python module in `$PYTHON_EXE` for the
quantiser layout, Magic and Netgen for its extraction and LVS, and
`signoff`, the project's sign-off tool. `.ci/run` installs the Python
packages and make on a fresh machine. Two commands do the rest:

```
make demo    # the whole modulator at tt on +0.5 of full scale: ones density and power
make test    # build from source, run the unit tests, then signoff run on every configuration
```

`make test` builds testctl for Icarus and Verilator and the quantiser's GDS
into `build/`, runs the unit tests, runs `signoff run` on
`signoff/ampwell.toml` and `signoff/quantiser.toml`, prints
`signoff/pending`, the list of rows and parts not met or not built yet, and
ends with `make topcheck`. Only a last line of `SIGNOFF PASS` from signoff is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

## 4 Benches

Each bench is a plain ngspice deck in `bench/`, or a command, and runs at
one corner with `make BENCH CORNER=tt` (or ss_cold, ff_hot) or `signoff sim
signoff/ampwell.toml BENCH --corner C`. Table 3 lists them.

| Bench | Circuit | Figures |
|---|---|---|
| dc_neg, dc_zero, dc_pos | whole modulator, DC input at -0.5, 0 and +0.5 of full scale, 288 clocks | ones_error, ones_density (both from the bit), dout_mismatches, power_uw |
| testmode | whole modulator, TEST high, +0.5 of full scale at the pins, 1068 clocks; CI runs `bench/testmode_icarus.sp`, `make testmode-full` the chain `bench/testmode.sp` | code_error_lsb, abs_code_lsb, tdone_edge_error |
| startup | whole modulator, supplies ramped in 1 us | settle_us |
| quantiser | quantiser and qlatch, wells through 5 kohm | resolve_ns, sign_errors, well_na, forward_mv |
| qoffset | quantiser and qlatch, 30 mismatch samples | offset_mv |
| ota_offset | OTA 1 in its integrator feedback, 30 mismatch samples | offset_mv |
| ota_loop | both OTAs under their integrator loads, both phases; the post command splits each OTA at its second-stage drains for the common-mode loops and kicks charge onto both outputs | pm1_deg, pm2_deg, cancel1_pct, cancel2_pct, gain1_vv, gain2_vv, cm1_pm_deg, cm2_pm_deg, cmstep1_settle_ns, cmstep2_settle_ns, tail_vsd_mv, pair_vsd_mv |
| clkgen | clock generator with its loads | gaps, delayed falls, phase high time, dac_hold_ns, test_errors |
| switches | bootstrapped and reference switches | boot_ron_kohm, dac_ron_kohm |
| lshift | level shifter at both supply crossings | errors, delay_ns |
| model (command) | quantiser (extracted), qlatch, both OTAs with bias and their switches, clkgen, then the Python model with eight seeds at each amplitude | peak_sndr_db, peak_sndr_spread_db, peak_dbfs, the fitted parameters |
| agreement (command) | its own characterisation, clkgen included; its own whole-modulator run at +0.5 of full scale, 288 clocks, through the segment chain; the model at the same input, and clock by clock from the run's integrator states | density_delta, restarts, residual_x1_rms_mv, residual_x2_rms_mv and their means, residual_clocks |
| logic (command) | testctl in Icarus against the model's bitstreams, its reset test, Verilator lint and build | failures, reset_unknown |
| flow (command) | testctl through the OpenROAD flow with sg13g2_stdcell | route_violations, setup and hold slack at the slow and fast corners |
| dout | the DC deck at chgtol 1e-16 (`make dout`, outside CI) | latch_mismatches, bit_mismatches, dout_mismatches, dout_ones_error |
| duty, duty_clkgen | whole modulator and clock generator with another CLK duty (`make duty`, `make duty_clkgen`, outside CI) | as dc_* and clkgen |
| speed | whole modulator, 20 clocks | CPU seconds per clock (`make speed`) |

## 5 Layout of the Repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit per leaf block, the integrator and top levels, estimated wire loads |
| `rtl/` | testctl in SystemVerilog, and the make rules of its own benches |
| `model/` | the Python model of the loop, its block characterisation decks, the model and agreement benches and their plots |
| `flow/` | testctl through the OpenROAD flow: configuration, constraints and the report script |
| `layout/` | the quantiser layout script (klayout.db with the kit's PCells) and its picture |
| `bench/` | ngspice benches and their shared fixtures, testctl's SystemVerilog benches (`bench/logic/`) and its segment wrapper for Verilator |
| `ampwell/` | figures computed from bench waveforms (ones density, power, test code, settling, CPU time), the continuation of a stopped transient and the own check of the top-level rows |
| `tests/` | unit tests of `ampwell/` and `model/`, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review record, the crossing runs and the design failure notes |

## 6 Simulation Time

`make speed` runs three 20-clock decks of the whole modulator at zero input
at tt and prints Newton iterations per clock, which repeat exactly, with CPU
seconds, which depend on the machine. The figures below are from one run of
the decks of commit b71f55d (`make speed`, in the clone of its CI run, after
CI had ended), alone on this machine, each deck on one ngspice thread. The
earlier run on the decks of commit c2235bc, before OTA 1's input pair was
resized, is given beside it. The CPU seconds of runs before that were
higher, because those decks ran two OpenMP threads, which cost 39% more CPU
time (failure note on CI time).

| Deck | Newton iterations per clock | Accepted points | CPU seconds per clock | At commit c2235bc: iterations, CPU seconds |
|---|---|---|---|---|
| speed_analog, analog blocks alone, one transient | 883.2 | 3105 | 1.03 | 915.5, 1.41 |
| speed, with testctl's bit path as kit flip-flops, as a chain of segments | 963.6 | 3134 | 1.50 | 2002.5, 3.76 |
| speed_rtl, with testctl as RTL through d_cosim, one transient | 1604.7 | 6343 | 1.85 | 1654.2, 3.51 |

At commit b71f55d the speed deck ran through its 20 clocks with no stop.
Its CPU time per Newton iteration was 17% to 46% lower, deck by deck, than
in the run of commit c2235bc on the same machine, so the CPU seconds of the
two runs do not compare closely; the iterations do.

With the .ic start the speed deck can stop like the DC decks (at commit
c2235bc it stopped 3.17 us in), so it runs as a chain of segments, and its
count holds any stopped segment, with the iterations spent on the time point
where it stopped, and the segment's rerun. Before the .ic start it ran through in one
transient at 1010 Newton iterations per clock (commit 022175e). The decks
with testctl as RTL take about twice the accepted points of the analog deck,
because any XSPICE device does that (the CI-time failure note).

The speed deck also ran at the other corners (`signoff sim
signoff/ampwell.toml speed --corner C` on the decks of commit 3674060,
before the OTA's input pair was resized, beside other simulations, so only
the iteration counts are given). It reached its end with no stop at both,
at 1076.7 Newton iterations per clock at ss_cold and 1030.8 at ff_hot.

`.ci/run` prints the core count and the CPU time of everything that `make
test` waited for. In `.ci/run` of commit e51c7a8 in a fresh clone on this
machine's 8 cores it took 4709 s wall and 13597 s of user CPU (227
minutes), with the test-mode deck in Icarus stopping at 49.6 us. That is
over the 200 CPU-minutes in which CI fits a two-core machine, which the
pending list keeps, as it keeps the 30 minutes that the specification aims
at. The agreement bench's own transistor runs added about 35 minutes
against the 162 of commit b71f55d, and the shorter offset and trip-point
searches gave back about 12 (failure note on CI time, section 13). Every
deck runs on one ngspice thread, and the modulator's configuration runs at
most three simulations at once; with eight at once (commit f9393d8) CI
took 240 CPU-minutes.

The design target is 1.2 CPU-seconds per clock at tt with the logic in the
deck, which every deck misses. The clock generator costs about a third of
the time, and a study of cheaper clock generators found none that keeps
every figure of its timing table (the clock generator simulation-cost note
in `doc/failures`).
