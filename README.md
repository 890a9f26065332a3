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

Table 1 gives the figures measured so far, each from the make target named
beside it. Every figure comes from the schematic (no block is drawn yet), at
the typical corner unless the corner is named.

| Figure | Limit | Value | Corner | Source | Make target |
|---|---|---|---|---|---|
| Ones density error at -0.5 of full scale | at most 0.02 | 0.000121 (density 0.25012) | tt | schematic | `make dc_neg` |
| Ones density error at zero input | at most 0.02 | 0 (density 0.5) | tt | schematic | `make dc_zero` |
| Ones density error at +0.5 of full scale | at most 0.02 | 0.000121 (density 0.74988) | tt | schematic | `make dc_pos` |
| Ones density error at +0.5 of full scale | at most 0.02 | 0 | ss_cold | schematic | `make dc_pos CORNER=ss_cold` |
| Ones density error at +0.5 of full scale | at most 0.02 | 0.000242 | ff_hot | schematic | `make dc_pos CORNER=ff_hot` |
| Ones density error at zero input | at most 0.02 | 0.000061 | ss_cold | schematic | `make dc_zero CORNER=ss_cold` |
| Ones density error at zero input | at most 0.02 | 0 | ff_hot | schematic | `make dc_zero CORNER=ff_hot` |
| Power from every supply, reference and bias source | at most 250 uW | 120.8 uW | tt | schematic | `make dc_zero` |
| Test-mode code against the bits it counted | 0 LSB | 0 LSB (code 0 with +0.5 of full scale at the pins) | tt | schematic | `make testmode` |
| Output common modes settled after the supply ramp | at most 20 us | 1.52 us | tt | schematic | `make startup` |
| 1 mV resolved, slowest over common mode | at most 150 ns | 44.7 ns | tt | schematic | `make quantiser` |
| Wrong decisions at +10 mV and -10 mV | 0 | 0 | tt | schematic | `make quantiser` |
| Well current per input, 85 C, 0.2 V common mode | at most 200 nA (stretch) | 0.39 nA | tt at 85 C | schematic | `make quantiser` |
| Quantiser offset sigma, 30 samples | at most 40 mV | 7.9 mV | tt | schematic | `make qoffset` |
| OTA 1 offset sigma, 30 samples | at most 1.5 mV | 0.66 mV | tt | schematic | `make ota_offset` |
| OTA 1 phase margin, worse phase | at least 55 deg | 77.5 deg | tt | schematic | `make ota_loop` |
| OTA 2 phase margin, worse phase | at least 55 deg | 81.3 deg | tt | schematic | `make ota_loop` |
| OTA 1 and OTA 2 common-mode phase margin | at least 45 deg | 63.8 deg, 67.8 deg | tt | schematic | `make ota_loop` |
| CPU time per clock, 20-clock top-level run | at most 1.2 s (design target) | 2.04 s | tt | schematic | `make speed` |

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
