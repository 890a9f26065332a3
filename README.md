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
test-mode logic (`rtl/testctl.sv`) runs as its RTL in Icarus, inside ngspice
through `d_cosim`, in every top-level bench.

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

Table 1 gives the figures of the sign-off run of commit da4585d, made by
`make test` in a fresh clone. The figures marked as from an earlier commit
come from single-bench runs whose decks used a 100 ns print step. Every figure comes from the schematic,
because no block is drawn yet. A single bench reruns with `make BENCH
CORNER=...`.

| Figure | Limit | tt | ss_cold | ff_hot | Make target |
|---|---|---|---|---|---|
| Ones density error at -0.5 of full scale | at most 0.02 | 0.000061 | 0.000061 | stops (pending) | `make dc_neg` |
| Ones density error at zero input | at most 0.02 | 0 | 0.000061 | stops (pending) | `make dc_zero` |
| Ones density error at +0.5 of full scale | at most 0.02 | 0.000061 | 0 | stops (pending) | `make dc_pos` |
| Power from every supply, reference and bias source | at most 250 uW | 120.8 uW | 109.7 uW | 143.0 uW (earlier commit) | `make dc_zero` |
| Test-mode code against the bits it counted | 0 LSB | 20 LSB (pending) | | | `make testmode` |
| Test-mode code with +0.5 of full scale at the pins | at most 8 LSB | 20 LSB (pending) | | | `make testmode` |
| Output common modes settled after the supply ramp | at most 20 us | 1.52 us | 2.69 us | 0.35 us | `make startup` |
| 1 mV resolved, slowest over common mode | at most 150 ns | 44.7 ns | 53.1 ns | 67.4 ns | `make quantiser` |
| Wrong decisions at +10 mV and -10 mV | 0 | 0 | 0 | 0 | `make quantiser` |
| Well current per input at 85 C, 0.2 V common mode | at most 200 nA (stretch) | 0.39 nA | 0.66 nA | 0.19 nA | `make quantiser` |
| Forward bias to an input well, 0.2 V common mode | at most 350 mV at ff_hot | | | 281 mV | `make quantiser CORNER=ff_hot` |
| Quantiser offset sigma, 30 samples | at most 40 mV | 7.9 mV | 8.9 mV | 8.6 mV | `make qoffset` |
| OTA 1 offset sigma, 30 samples | at most 1.5 mV | 0.66 mV | 0.64 mV | 0.66 mV | `make ota_offset` |
| OTA 1 phase margin, worse phase | at least 55 deg | 77.5 deg | 86.4 deg | 66.8 deg | `make ota_loop` |
| OTA 2 phase margin, worse phase | at least 55 deg | 81.3 deg | 84.6 deg | 77.4 deg | `make ota_loop` |
| OTA 1 common-mode phase margin | at least 45 deg | 63.8 deg | 63.4 deg | 65.2 deg | `make ota_loop` |
| OTA 2 common-mode phase margin | at least 45 deg | 67.8 deg | 67.7 deg | 67.9 deg | `make ota_loop` |
| Input-pair tail VSD, worse OTA | at least 150 mV | 400 mV | 289 mV | 580 mV | `make ota_loop` |
| DAC gates off to quantiser reset falling | at least 1 ns | 5.07 ns | 8.19 ns | 3.39 ns | `make clkgen` |
| Phase gap, shortest and longest | 3 ns to 12 ns | 5.23 to 5.38 ns | 8.51 to 8.65 ns | 3.56 to 3.64 ns | `make clkgen` |
| Bootstrapped switch on-resistance | at most 2 kohm | 0.30 kohm | 0.52 kohm | 0.22 kohm | `make switches` |
| Reference switch on-resistance | at most 3 kohm | 1.10 kohm | 2.10 kohm | 0.66 kohm | `make switches` |
| CPU time per clock, 20-clock top-level run | at most 1.2 s (design target) | 2.04 s (earlier commit) | | | `make speed` |

The DC runs at ff_hot stop with "Timestep too small" 36 ns to 40 ns after a
rising CLK edge, and the test-mode code in the signed-off run differs from
the bits counted; both stand in `signoff/pending` with their figures, and the
failure notes in `doc/failures` record the runs.

The power figure is the average over the 256 weighted clocks of every bench
source: VDD (which also feeds the 10 uA bias source), VDDD, VCM, VREFP, VREFN,
the inputs, CLK and TEST. It holds the level shifter but not the standard-cell
power of testctl, which runs as RTL; the plan budgets 16 uW for both on VDDD.

The well junctions of the OTA, the quantiser and the bootstrapped switch are
held in the blocks as the kit's parasitic capacitance, because the sign-off
tool does not accept the kit's ddnwpsub diode inside a cell. The bench
`wells` measures the diode itself at every well size and bias and holds the
estimates within 25% of it; the leakage left out is at most 22 pA at ff_hot.

## 3 Getting Started

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and
`signoff`, the project's sign-off tool. `.ci/run` installs the Python packages
and make on a fresh machine. Two commands do the rest:

```
make demo    # the whole modulator at tt on +0.5 of full scale: ones density and power
make test    # build from source, run the unit tests, then signoff run on every configuration
```

`make test` ends with `signoff run` on `signoff/ampwell.toml` and prints
`signoff/pending`, the list of rows and parts not met or not built yet. Only a
last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list.

## 4 Benches

Each bench is a plain ngspice deck in `bench/` and runs at one corner with
`make BENCH CORNER=tt` (or ss_cold, ff_hot). Table 2 lists them.

| Bench | Circuit | Figures |
|---|---|---|
| dc_neg, dc_zero, dc_pos | whole modulator, DC input at -0.5, 0 and +0.5 of full scale, 288 clocks | ones_error, ones_density, power_uw |
| testmode | whole modulator, TEST high, +0.5 of full scale at the pins, 1068 clocks | code_error_lsb, abs_code_lsb |
| startup | whole modulator, supplies ramped in 1 us | settle_us |
| quantiser | quantiser and qlatch, wells through 5 kohm | resolve_ns, sign_errors, well_na, forward_mv |
| qoffset | quantiser and qlatch, 30 mismatch samples | offset_mv |
| ota_offset | OTA 1 in its integrator feedback, 30 mismatch samples | offset_mv |
| ota_loop | both OTAs under their integrator loads, both phases | pm1_deg, pm2_deg, cm1_pm_deg, cm2_pm_deg, tail_vsd_mv, pair_vsd_mv |
| clkgen | clock generator with its loads | gaps, delayed falls, phase high time, dac_hold_ns, test_errors |
| switches | bootstrapped and reference switches | boot_ron_kohm, dac_ron_kohm |
| lshift | level shifter at both supply crossings | errors, delay_ns |
| speed | whole modulator, 20 clocks | CPU seconds per clock (`make speed`) |

## 5 Layout of the Repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit per leaf block, the integrator and top levels, estimated wire loads |
| `rtl/` | testctl in SystemVerilog |
| `bench/` | ngspice benches and their shared fixtures |
| `ampwell/` | figures computed from bench waveforms (ones density, test code, settling, CPU time) |
| `tests/` | unit tests of `ampwell/`, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review record and the design failure notes |

## 6 Simulation Time

A 20-clock run of the whole modulator at tt (`make speed`) takes 40.8
CPU-seconds in ngspice, 2.04 s per clock, against the plan's target of 1.2 s,
so the 288-clock DC benches take about 10 CPU-minutes each and the 1068-clock
test-mode run took 34 CPU-minutes. The clock generator costs about a third of
the time; a study of cheaper clock generators found none that keeps every
figure of its timing table (the clock generator simulation-cost note in
`doc/failures`).
