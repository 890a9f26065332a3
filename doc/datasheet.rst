=====================================================
Ampwell Second-Order Delta-Sigma Modulator Datasheet
=====================================================

1 Description
=============

Ampwell is a second-order, fully differential switched-capacitor delta-sigma
modulator for IHP SG13G2. It runs from a 0.9 V analog supply, samples at
2.56 MHz with an oversampling ratio of 128 and converts a 10 kHz band into a
1-bit stream on DOUT. The loop is the Boser-Wooley structure with two
delaying integrators (a1 = 1/3, a2 = 1/2), and the feedback DAC shares the
sampling capacitors.

The 1-bit quantiser is body-driven. The gates of its input PMOS pair are
grounded and the second integrator's outputs drive their n-wells, so the
quantiser accepts the mid-rail integrator output from 0.2 V to VDD - 0.2 V
with no level shifter or second rail, after M. Maymandi-Nejad and M. Sachdev,
"1-bit quantiser with rail to rail input range for sub-1 V ΔΣ modulators",
Electronics Letters, 2003. A test mode samples VCM in place of the inputs,
counts the bitstream for 1024 clocks and shifts the input-referred offset out
on SDO.

The block diagram is shown below.

::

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

CLK high is phase 1, in which integrator 1 samples the input, integrator 2
samples integrator 1 and the quantiser decides. CLK low is phase 2, in which
both integrators integrate and the DAC applies the decision. testctl captures
the decision on the falling CLK edge and presents it on DOUT from the next
rising edge.

2 Pins
======

Table 1 lists the pins.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 18 12 12 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - 0.9 V
     - Analog supply and common ground
   * - VDDD
     - supply
     - 1.2 V
     - Digital supply of the level shifter and testctl
   * - INP, INN
     - input
     - analog
     - Differential input around VCM
   * - VCM, VREFP, VREFN
     - input
     - analog
     - Common-mode level and DAC references
   * - IBIAS
     - input
     - analog
     - 10 µA sunk into a diode-connected NMOS
   * - CLK
     - input
     - 1.2 V
     - Sampling clock
   * - RST_N
     - input
     - 1.2 V
     - Asynchronous reset of testctl, active low
   * - TEST
     - input
     - 1.2 V
     - Test mode, active high
   * - DOUT
     - output
     - 1.2 V
     - Bitstream, valid after each rising CLK edge
   * - SDO
     - output
     - 1.2 V
     - Offset code, MSB first
   * - TDONE
     - output
     - 1.2 V
     - High for the 12 clocks in which SDO carries the code

3 Operating Conditions
======================

Table 2 gives the operating conditions. The figures of section 4 were
simulated at the corners of these ranges with a 50% clock, and with the pins
driven as in every testbench: VCM, VREFP and VREFN through 100 Ω with 1 nF to
ground, the inputs through 1 kΩ, and the logic inputs through 50 Ω with 1 ns
edges.

.. list-table:: Table 2. Operating conditions
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply VDD
     - 0.85
     - 0.9
     - 1.0
     - V
   * - Digital supply VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - °C
   * - CLK frequency
     -
     - 2.56
     -
     - MHz
   * - CLK high time
     - 187.5
     - 195.3
     - 201.2
     - ns
   * - CLK low time
     - 189.5
     - 195.3
     - 203.1
     - ns
   * - Common-mode level VCM
     -
     - VDD/2
     -
     - V
   * - Full scale, VREFP - VREFN (VCM + 0.25 V, VCM - 0.25 V)
     -
     - 0.5
     -
     - V
   * - Bias current into IBIAS
     -
     - 10
     -
     - µA

The three corners of section 4 are tt (VDD 0.9 V, VDDD 1.2 V, 27 °C),
ss_cold (slow devices, worst-case passives, VDD 0.85 V, VDDD 1.08 V, 0 °C)
and ff_hot (fast devices, best-case passives, VDD 1.0 V, VDDD 1.32 V,
85 °C).

3.1 CLK Duty Cycle
------------------

The clock generator makes phase 1 from CLK high and phase 2 from CLK low,
each shortened by the non-overlap gap and the delayed fall, so a CLK duty
off 50% shortens one phase by the same amount. The CLK high and low times of
Table 2 are set by the phase high time of at least 175 ns, which holds at
every corner with CLK high for 48% and for 51.5% of the period (Table 4).
The ones-density and power rows hold at tt over the wider range of 40% to
60% (Table 3).

Table 3 gives the whole modulator at tt with CLK high for 40% and 60% of the
period (156.25 ns and 234.38 ns), run with ``signoff sim
signoff/ampwell.toml duty --corner tt --at duty=D --at fs=-0.5,0,0.5`` for
each duty on the decks of commit a88b815 with the CLK duty parameter added
(extracted quantiser, other blocks schematic). signoff voids a run that
stopped and went on, so every figure was read from the joined segments with
``python3 -m ampwell.post --folder RUN --high 1.2 ones --full-scale FS
--power``. Every run reached its end. The ones errors equal those of the
50% runs D1 of section 4 at tt, and the power at zero input is within 0.2 µW
of their 121.2 µW.

.. list-table:: Table 3. Whole modulator at tt with CLK high 40% and 60% of the period
   :header-rows: 1
   :widths: 12 14 14 14 14 14 18

   * - CLK duty
     - DC input, of full scale
     - Ones density
     - Ones error
     - Power
     - Clocks in which DOUT differs
     - Segments stopped and run again
   * - 40%
     - -0.5
     - 0.250061
     - 0.000061
     - 121.3 µW
     - 6
     - 11
   * - 40%
     - 0
     - 0.500000
     - 0.000000
     - 121.4 µW
     - 1
     - 1
   * - 40%
     - +0.5
     - 0.749939
     - 0.000061
     - 121.2 µW
     - 3
     - 0
   * - 60%
     - -0.5
     - 0.249939
     - 0.000061
     - 120.8 µW
     - 1
     - 1
   * - 60%
     - 0
     - 0.500000
     - 0.000000
     - 121.1 µW
     - 0
     - 0
   * - 60%
     - +0.5
     - 0.749939
     - 0.000061
     - 120.9 µW
     - 3
     - 1

Table 4 gives the clock generator's shortest phase high time against the CLK
duty, from ``signoff sim signoff/ampwell.toml duty_clkgen --corner C --at
duty=D`` (the clkgen testbench with its modulator loads and the duty as a
parameter, schematic, decks of commit a88b815). At 50% the testbench prints
every figure of the clkgen testbench unchanged. At exactly 40% it stopped at
every corner with NaN in the Newton iterate (failure note on the clock
generator bench stopping at 40% duty), so 39.9% and 40.1% were run at tt in
its place. At every duty that ran to its end the gaps, delayed falls, edges
and dac_hold stayed within 4 ps of their values in Table 6, and no edge ran
in the wrong mode. The phase high time is under its 175 ns target outside
48% to 51.5% (failure note on the phase high time with the CLK duty off
50%).

.. list-table:: Table 4. Shortest phase high time against CLK duty (target at least 175 ns)
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - CLK duty
     - CLK high
     - tt
     - ss_cold
     - ff_hot
   * - 39.9%
     - 155.86 ns
     - 148.46 ns
     - not run
     - not run
   * - 40.1%
     - 156.64 ns
     - 149.24 ns
     - not run
     - not run
   * - 45%
     - 175.78 ns
     - 168.38 ns
     - 163.68 ns
     - 170.57 ns
   * - 47%
     - 183.59 ns
     - 176.19 ns
     - 171.49 ns
     - 178.38 ns
   * - 48%
     - 187.50 ns
     - 180.10 ns
     - 175.39 ns
     - 182.29 ns
   * - 50%
     - 195.31 ns
     - 186.54 ns
     - 180.92 ns
     - 189.30 ns
   * - 51.5%
     - 201.17 ns
     - 180.68 ns
     - 175.07 ns
     - 183.44 ns
   * - 53%
     - 207.03 ns
     - 174.82 ns
     - 169.20 ns
     - 177.58 ns
   * - 55%
     - 214.84 ns
     - 167.01 ns
     - 161.39 ns
     - 169.77 ns
   * - 60%
     - 234.38 ns
     - 147.48 ns
     - 141.86 ns
     - 150.24 ns

The quantiser's decision window (reset low) follows phase 1 and was 148.4 ns
at tt with a 39.9% clock, against the slowest resolve time of 82.8 ns in
Table 6. The whole modulator was not run off 50% at ss_cold or ff_hot, and
the test mode was not run off 50% at all.

4 Electrical Characteristics
============================

Every figure in Table 6 comes from a transistor-level testbench in ngspice
on the kit's models. The source column says whether the block under test was
simulated from its schematic or from its extracted layout. The whole-modulator
runs (D1, D2, T1, O1) simulate the extracted quantiser and the schematic of every
other block. Table 5 names the runs.

.. list-table:: Table 5. Runs behind the figures
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and revision
   * - D1
     - ``signoff sim signoff/ampwell.toml BENCH --corner C`` on the decks of
       commit dbb7a68, one run folder per run. A run that stopped went on
       from its last checkpoint (failure note on the modulator transient
       stopping with NaN), and signoff voids such a run, so every figure was
       read from the joined segments by ``python3 -m ampwell.post`` of
       commit c57fd3f.
   * - D2
     - The same command on the decks of commit 6e12d86, after the OTA's
       input pair was resized for noise, read from the joined segments by
       ``python3 -m ampwell.post`` of that commit. The DC runs stopped and
       went on 0 to 4 times each; the start-up runs never stopped.
   * - T1
     - ``make testmode-full`` on the decks of commit b247a9d: the test-mode
       deck at tt as a chain of segments, with testctl through Verilator and
       its registers carried across each boundary. Five segments stopped and
       ran again, and the rows were held from the joined segments by
       ``python3 -m ampwell.topcheck``.
   * - T2
     - ``make testmode-full TESTMODE_CORNERS="ss_cold ff_hot"`` on the decks
       of commit 6e12d86: the same chain at ss_cold and ff_hot, where the
       rows are not set. Both reached TDONE on edge 1058 with code 0
       against 0 counted; 0 and 1 segments ran again.
   * - T3
     - ``make testmode-full TESTMODE_CORNERS="tt ss_cold ff_hot"`` on the
       decks of commit f93728a, with the gain boost held to 75%
       cancellation: the same chain at the three corners at once, one run
       folder each. Every corner reached TDONE on edge 1058 with code 0
       against 0 counted; 1, 0 and 2 segments ran again, and the rows at
       tt were held from the joined segments by ``python3 -m
       ampwell.topcheck``. Each run took 48 to 52 minutes on one core,
       1637 to 1768 Newton iterations a clock.
   * - O1
     - ``make dout`` at commit 9ea19c0: the DC deck at chgtol 1e-16, once at
       each corner at the input of one DC bench.
   * - Q1
     - ``make test`` on commit 7eb37f9 in a fresh clone, which ended SIGNOFF
       PASS on ``signoff/quantiser.toml``.
   * - Q2
     - ``signoff sim signoff/ampwell.toml quantiser --corner
       tt,ss_cold,ff_hot --at cmpos=0,0.25,0.5,0.75,1`` on the decks of
       commit a88b815, with the well-current points at 85 °C that the
       configuration adds.
   * - A1
     - ``signoff sim`` of ota_loop, and of ota_offset with 30 mismatch
       samples, on the OTA of commit f93728a (gain boost 0.44 µm wide),
       with the common-mode margins from ota_loop's post command, which
       breaks every common-mode loop at the second-stage drains.
   * - S1
     - ``signoff sim signoff/ampwell.toml switches`` at every corner at
       commit bf7fecf with the switches bench's .ic start of commit 5269d60
       (failure note on the modulator decks starting with both integrators
       at VDD).
   * - C1
     - ``signoff sim signoff/ampwell.toml clkgen --corner C`` on the decks of
       commit a88b815, one run folder for tt and one for ss_cold and
       ff_hot.
   * - CI
     - ``.ci/run`` of commit e51c7a8 in a fresh clone with an empty HOME:
       ``signoff run signoff/ampwell.toml``, whose model and agreement
       benches characterise the blocks at each corner (quantiser extracted,
       OTAs schematic, clkgen included), and whose agreement bench runs its
       own 288-clock transistor run at each corner.

Table 6 gives the figures at each corner. A limit that the specification
sets at one corner is given with that corner.

.. list-table:: Table 6. Electrical characteristics
   :header-rows: 1
   :widths: 30 14 11 11 11 13 10

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - Ones density error, DC input at -0.5 of full scale
     - at most 0.02
     - 0.000000
     - 0.00012
     - 0.00024
     - schematic, quantiser extracted
     - D2
   * - Ones density error, zero input
     - at most 0.02
     - 0.000000
     - 0.000000
     - 0.000000
     - schematic, quantiser extracted
     - D2
   * - Ones density error, DC input at +0.5 of full scale
     - at most 0.02
     - 0.000000
     - 0.00012
     - 0.00024
     - schematic, quantiser extracted
     - D2
   * - Power from every supply, reference and bias source, zero input
     - at most 250 µW at tt
     - 121.3 µW
     - 110.1 µW
     - 144.3 µW
     - schematic, quantiser extracted
     - D2
   * - Output common modes settled after a 1 µs supply ramp
     - at most 20 µs
     - 1.52 µs
     - 2.69 µs
     - 0.35 µs
     - schematic, quantiser extracted
     - D2
   * - Test-mode code against the bits counted, and with +0.5 of full scale
       at the pins
     - 0 LSB, at most 8 LSB, at tt
     - 0 LSB, 0 LSB
     -
     -
     - schematic, quantiser extracted
     - T1
   * - Clocks in which the set-reset latch, the bit or DOUT differs from
       the quantiser's decision, at chgtol 1e-16
     - 0
     - 0 (zero input)
     - 0 (-0.5 of full scale)
     - 0 (+0.5 of full scale)
     - schematic, quantiser extracted
     - O1
   * - 1 mV resolved, slowest over 0.2 V to VDD - 0.2 V common mode
     - at most 150 ns
     - 51.2 ns
     - 46.1 ns
     - 82.8 ns
     - extracted
     - Q2
   * - Wrong quantiser decisions at +10 mV and -10 mV
     - 0
     - 0
     - 0
     - 0
     - extracted
     - Q2
   * - Quantiser offset sigma, 30 samples
     - at most 40 mV
     - 5.80 mV
     - 5.62 mV
     - 6.05 mV
     - extracted
     - CI
   * - Peak SNDR in 10 kHz, 53-cycle tone, with the OTA 1 noise estimate,
       highest mean of 8 seeds (an upper estimate, see below)
     - at least 72 dB (stretch 80 dB)
     - 81.43 dB at -4.0 dBFS, spread 0.36 dB
     - 81.83 dB at -4.0 dBFS, spread 0.57 dB
     - 81.36 dB at -4.0 dBFS, spread 0.50 dB
     - model, extracted quantiser parameters
     - CI
   * - OTA 1 in-band input noise, an estimate from .noise of OTA 1 in its
       integrator feedback
     - at most 8.8 µV (plan's budget)
     - 7.99 µV
     - 7.86 µV
     - 8.65 µV
     - model bench, schematic OTA
     - CI
   * - Ones density, model against transistors, +0.5 of full scale
     - at most 0.01
     - 0.000061 (1 restart)
     - 0.000000 (9 restarts)
     - 0.000121 (2 restarts)
     - model and schematic, quantiser extracted
     - CI
   * - Model against transistors, rms one-step residual of x1 and of x2
       (project rows)
     - at most 0.42 mV and 4.95 mV
     - 0.163 and 3.08 mV
     - 0.162 and 3.43 mV
     - 0.342 and 3.57 mV
     - model and schematic, quantiser extracted
     - CI
   * - testctl bench failures, and unknown outputs after reset
     - 0, 0
     - 0 and 0
     -
     -
     - RTL
     - CI
   * - testctl routed violations, worst setup and hold slack with a 5% derate
     - 0, at least 0 ns
     - 0; 30.044 and 0.294 ns slow, 30.028 and 0.125 ns fast
     -
     -
     - routed layout
     - CI
   * - Quantiser DRC errors and LVS
     - 0, match
     - 0, 23 devices and 8 ports match
     -
     -
     - layout
     - Q1
   * - Forward bias to an input well, 0.2 V common mode
     - at most 350 mV at ff_hot
     -
     -
     - 266.5 mV
     - extracted
     - Q2
   * - Well current per input at 85 °C, 0.2 V common mode (stretch)
     - at most 200 nA
     - 0.33 nA
     - 0.54 nA
     - 0.15 nA
     - extracted
     - Q2
   * - OTA 1 offset sigma, 30 samples
     - at most 1.5 mV
     - 0.46 mV
     - 0.46 mV
     - 0.46 mV
     - schematic
     - A1
   * - OTA 1 output common mode off VCM, worst of 30 samples
     - at most 30 mV
     - 21.9 mV
     - 21.8 mV
     - 22.8 mV
     - schematic
     - A1
   * - OTA 1 and OTA 2 differential phase margin
     - at least 55°
     - 68.9° and 83.6°
     - 76.8° and 85.9°
     - 59.3° and 81.1°
     - schematic
     - A1
   * - OTA 1 and OTA 2 common-mode phase margin
     - at least 45°
     - 86.7° and 83.4°
     - 88.5° and 82.3°
     - 87.1° and 86.0°
     - schematic
     - A1
   * - OTA 2 DC gain, lowest over its swing
     - at least 60 dB
     - 65.4 dB
     - 64.3 dB
     - 60.9 dB
     - schematic
     - A1
   * - OTA 1 and OTA 2 gain-boost cancellation (project row; also at ff,
       0 °C, 0.85 V: 71.5% and 73.2%)
     - at most 75%
     - 56.1% and 54.7%
     - 47.2% and 44.4%
     - 55.2% and 49.1%
     - schematic
     - A1
   * - OTA 1 and OTA 2 DC gain with its sign, worst of 30 samples at ff,
       0 °C, 0.85 V (project row)
     - at least 1000 V/V
     -
     -
     - 2729 and 2303 V/V
     - schematic
     - A1
   * - Input-pair tail and pair VSD, worse OTA
     - at least 150 mV
     - 414 and 217 mV
     - 313 and 213 mV
     - 580 and 218 mV
     - schematic
     - A1
   * - Bootstrapped switch on-resistance, 0.17 V to 0.73 V
     - at most 2 kΩ
     - 0.194 kΩ
     - 0.295 kΩ
     - 0.158 kΩ
     - schematic
     - S1
   * - Worst gate-oxide voltage of the bootstrapped switch
     - at most 1.2 V
     - 0.951 V
     - 0.873 V
     - 1.013 V
     - schematic
     - S1
   * - Reference switch on-resistance
     - at most 3 kΩ
     - 1.10 kΩ
     - 2.10 kΩ
     - 0.655 kΩ
     - schematic
     - S1
   * - Gap between a delayed phase fall and the other phase's rise
     - 3 ns to 12 ns
     - 5.21 to 5.36 ns
     - 8.48 to 8.62 ns
     - 3.56 to 3.63 ns
     - schematic
     - C1
   * - Delayed phase fall after its plain phase
     - 1.5 ns to 6 ns
     - 2.56 to 3.09 ns
     - 4.17 to 5.27 ns
     - 2.00 to 2.10 ns
     - schematic
     - C1
   * - Shortest phase high time, 50% CLK
     - at least 175 ns
     - 186.54 ns
     - 180.92 ns
     - 189.30 ns
     - schematic
     - C1
   * - Slowest 10% to 90% phase edge into its load
     - at most 1 ns
     - 0.634 ns
     - 0.903 ns
     - 0.420 ns
     - schematic
     - C1
   * - DAC gates off to the quantiser reset falling
     - at least 1 ns
     - 5.07 ns
     - 8.21 ns
     - 3.39 ns
     - schematic
     - C1
   * - Phase edges in the wrong mode with TEST high or low
     - 0
     - 0
     - 0
     - 0
     - schematic
     - C1

The ones density is the triangular-weighted mean of the decisions b[32] to
b[287], with weight min(k + 1, 256 - k) on b[32 + k], against the ideal
(1 + x)/2 for a DC input x in units of full scale. The DC runs read the
decision at the bit that testctl's capture flip-flop samples, because the
kit's flip-flops can flip in the simulation with no clock edge (failure note
on false flip-flop flips). In the runs D1 DOUT differed from the bit in 0 to
11 of 287 clocks. The power is averaged over the 256 weighted clocks and
includes testctl's bit path on VDDD.

5 Test Mode
===========

With TEST high, the two input bootstrapped switches stop and two test
switches sample VCM onto both Cs1 plates, so the modulator converts its own
input-referred offset. testctl synchronises TEST in two flip-flops, lets the
loop settle for 32 clocks in all, then counts up for every 1 and down for
every 0 on 1024 consecutive rising CLK edges. It then shifts the 12-bit
two's-complement code C out on SDO, MSB first, one bit per rising CLK edge,
with TDONE high for those 12 clocks. No new count starts until TEST
has been low. TEST falling before the code is out aborts the count, clears
the counter and leaves TDONE low.

5.1 Tester Procedure
--------------------

Table 7 gives the sequence. CLK runs at 2.56 MHz throughout, with the
supplies, references and IBIAS applied as in section 3.

.. list-table:: Table 7. Offset test sequence
   :header-rows: 1
   :widths: 8 62 30

   * - Step
     - Action
     - Length
   * - 1
     - Hold RST_N low with TEST low while the supplies and CLK start, then
       release it.
     - 1.25 CLK periods in the testbenches
   * - 2
     - Raise TEST and hold it high.
     - until step 4 ends
   * - 3
     - Wait while testctl synchronises TEST, lets the loop settle and
       counts. TDONE rises on the 1057th rising CLK edge, counting the first
       edge at which TEST is high as the first.
     - 32 settling and 1024 counted clocks
   * - 4
     - Read SDO once per clock while TDONE is high, for example at each
       falling CLK edge. The first bit is the MSB.
     - 12 clocks
   * - 5
     - Lower TEST before another measurement.
     - at least 2 clocks

The input-referred offset is Vos = C/1024 × (VREFP - VREFN), or 0.49 mV per
count at the 0.5 V full scale. With N1 ones in the 1024
counted clocks, C = 2 N1 - 1024, so C is always even and the offset
resolution is 0.98 mV. A rectangular count over a second-order loop is
uncertain by ±3 counts, which is ±1.5 mV at the input: over 4000 trials of
the ideal loop with random offsets within ±0.05 of full scale and random
starting states, the code fell 2.45 counts under and 2.60 counts over 1024
times the offset (``make testcount``, model).

The whole modulator ran this sequence on transistors with TEST high from
power-up and +0.5 of full scale held at the pins (run T3, at tt, ss_cold
and ff_hot). TDONE rose on the 1058th rising CLK edge of the run, with
reset released before the second, and the code read on SDO was 0, equal to
the count of the bits that testctl saw, so the inputs were disconnected
from Cs1.

6 Typical Curves
================

Figure 1 shows the time that the extracted quantiser, loaded by its
set-reset latch, takes to resolve 1 mV after its reset falls, against the
input common mode (0.2 V + cmpos (VDD - 0.4 V) for cmpos from 0 to 1). The
figures are those of run Q2 at each corner's own supply and temperature,
and the slowest of each corner is at the 0.2 V common mode. The plot and
its table (``doc/datasheet_resolve.csv``) are generated by ``doc/plots.py``.

.. figure:: datasheet_resolve.png
   :alt: Resolve time against common mode at tt, ss_cold and ff_hot

   Figure 1. 1 mV resolve time against input common mode, extracted
   quantiser (run Q2)

Figure 2 shows the quantiser layout, drawn by the project's klayout.db
script. Each input device is split across two n-wells on the diagonal of a
common-centroid quad, with dummies.

.. figure:: quantiser_layout.png
   :alt: Quantiser layout

   Figure 2. Quantiser layout

Figure 3 shows the model's spectrum at the peak-SNDR amplitude at tt,
Figure 4 the model's SNDR against input amplitude at tt, and Figure 5 the
same at each corner. The plots come from ``signoff sim signoff/ampwell.toml
model --corner C`` at each corner at commit 6e12d86 (peak SNDR 81.76 dB,
81.59 dB and 81.46 dB at tt, ss_cold and ff_hot), through ``python3 -m
model.plots``. The model
holds the kT/C noise of both integrators and the OTA 1 noise, an estimate
from .noise of OTA 1 in its integrator feedback, as seeded samples. Its
peak SNDR is an upper estimate, because it leaves out switch distortion,
the summing nodes' current noise, the quantiser's kickback onto x2 and the
references' settling. The agreement bench holds its integrator steps to a
transistor run clock by clock (rows agreement_residual_x1 and
agreement_residual_x2), and its settling time and decision window come
from a clkgen run at the same corner. Since commit c202c02 the peak is the
highest mean of eight seeds at each amplitude: 81.52 dB at tt against
81.76 dB for the highest single-seed point on the same blocks (model
failure note), so these plots read a little high.

.. figure:: model_spectrum.png
   :alt: Output spectrum at the peak-SNDR amplitude

   Figure 3. Spectrum at the peak-SNDR amplitude, model

.. figure:: model_sndr.png
   :alt: SNDR against input amplitude

   Figure 4. SNDR against input amplitude, model

.. figure:: model_corners.png
   :alt: SNDR against input amplitude at each corner

   Figure 5. SNDR against input amplitude at each corner, model

7 Figures Not Yet Met
=====================

Table 8 lists the figures that are not yet met or not yet shown, with the
best figure so far.

.. list-table:: Table 8. Figures not yet met
   :header-rows: 1
   :widths: 30 18 52

   * - Figure
     - Limit or target
     - Status
   * - Test-mode code against the bits counted, TDONE edge, and the code
       with +0.5 of full scale at the pins
     - 0 LSB, 0 edges, at most 8 LSB
     - Met in run T3 on the present netlist (code 0 against 0 counted,
       TDONE on the 1058th edge at tt, ss_cold and ff_hot), outside CI. The
       test-mode deck that CI runs has testctl in Icarus, which cannot go
       on from a checkpoint, and stops, so these rows stay open as tool
       limits.
   * - Ones density errors, power and start-up (Table 6)
     - as in Table 6
     - Met at every corner from the joined segments of the runs D2. signoff
       voids every run that stopped and went on, so these rows stay open as
       tool limits, held by the project's own check.
   * - Shortest phase high time with the CLK duty off 50%
     - at least 175 ns
     - Missed outside 48% to 51.5%: 175.39 ns at 48% and 175.07 ns at
       51.5% at ss_cold, 147.48 ns at 60% at tt (Table 4), so Table 2
       limits the CLK high and low times.
   * - Forward bias to an input well at ss_cold, 0.2 V common mode
     - at most 350 mV, target set at ff_hot
     - 371.9 mV, extracted (run Q2); 373.8 mV on the schematic with res and
       cap at bcs (range crossing runs).

The pending list also holds the simulation time of the modulator (1.50
CPU-seconds per clock at tt with the bit path against 1.2 s, ``make speed``
on the decks of commit b71f55d), the CI time, and the 4096-clock
runs, which concern the verification and not the product.
