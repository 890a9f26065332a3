=============================
Ampwell Range Crossings
=============================

1 Crossing Runs
===============

The sign-off corners move VDD and VDDD together and move the resistors and
capacitors with the transistors. The crossing runs take the shortest bench of
each block to the combinations that those corners leave out, inside the
specification's ranges (VDD 0.85 V to 1.0 V, VDDD 1.08 V to 1.32 V, 0 °C to
85 °C). They run outside CI with ``make -f Makefile -f bench/crossings.mk
crossings``, one run folder each under ``build/crossings/``, and take about
13 minutes on two cores. Every figure in this document comes from the
schematic, because each run passes ``--schematic`` to ``signoff sim``.

The locked corners serve the first four runs through ``--corner`` and
``--at``. The last two need resistor and capacitor corners that no locked
corner has, so they use ``bench/crossings.toml``, which holds the same cells,
benches and rows and two corners of its own. signoff sets VDDD only for a
deck that reads it, and only the clkgen and lshift benches do. The other
benches therefore run once at ff_hot with VDD at 0.85 V for both VDDD values,
and at ss_cold with VDDD at 1.32 V they see the ss_cold corner itself, which
every sign-off run covers. Table 1 lists the runs.

.. list-table:: Table 1. Crossing runs
   :header-rows: 1
   :widths: 26 8 7 7 7 10 35

   * - Run
     - Process
     - Temp
     - VDD
     - VDDD
     - res, cap
     - Configuration, settings and benches
   * - ss_cold_vddd_1v32
     - ss
     - 0 °C
     - 0.85 V
     - 1.32 V
     - wcs
     - ampwell.toml, ``--corner ss_cold --at vddd=1.32``: clkgen, lshift
   * - ff_hot_vdd_0v85
     - ff
     - 85 °C
     - 0.85 V
     - not read
     - bcs
     - ampwell.toml, ``--corner ff_hot --at vdd=0.85``: quantiser, ota_loop,
       switches
   * - ff_hot_vdd_0v85_vddd_1v08
     - ff
     - 85 °C
     - 0.85 V
     - 1.08 V
     - bcs
     - ampwell.toml, ``--corner ff_hot --at vdd=0.85 --at vddd=1.08``:
       clkgen, lshift
   * - ff_hot_vdd_0v85_vddd_1v32
     - ff
     - 85 °C
     - 0.85 V
     - 1.32 V
     - bcs
     - ampwell.toml, ``--corner ff_hot --at vdd=0.85 --at vddd=1.32``:
       clkgen, lshift
   * - ff_hot_rc_wcs
     - ff
     - 85 °C
     - 1.0 V
     - 1.32 V
     - wcs
     - crossings.toml, ``--corner ff_hot_rc_wcs``: all five benches
   * - ss_cold_rc_bcs
     - ss
     - 0 °C
     - 0.85 V
     - 1.08 V
     - bcs
     - crossings.toml, ``--corner ss_cold_rc_bcs``: all five benches

The runs recorded here were made at commit b9ef15b. The quantiser cell and
bench had changes not yet committed at the time, so its figures will be
repeated once they land.

2 Results
=========

Table 2 gives every figure that has a row or a design target, at each run. A
dash marks a bench that the run does not hold. The quantiser's resolve time
is the slowest of the three common modes of its row, its forward bias is
taken at the 0.2 V common mode and its well current at 85 °C and the 0.2 V
common mode, as their rows set them. The OTA output common-mode error is the
largest of the bench's three errors.

.. list-table:: Table 2. Block figures at the crossings, from the schematic
   :header-rows: 1
   :widths: 24 13 10 10 10 10 10 10

   * - Figure
     - Limit or target
     - ss_cold_vddd_1v32
     - ff_hot_vdd_0v85
     - ff_hot_vdd_0v85_vddd_1v08
     - ff_hot_vdd_0v85_vddd_1v32
     - ff_hot_rc_wcs
     - ss_cold_rc_bcs
   * - quantiser.resolve_ns
     - at most 150 ns (50 ns target at ss_cold)
     - –
     - 58.8
     - –
     - –
     - 77.9
     - 42.2
   * - quantiser.sign_errors
     - 0
     - –
     - 0
     - –
     - –
     - 0
     - 0
   * - quantiser.forward_mv
     - at most 350 mV (row at ff_hot)
     - –
     - 264.1
     - –
     - –
     - 263.0
     - **373.8**
   * - quantiser.well_na
     - at most 200 nA (stretch)
     - –
     - 0.17
     - –
     - –
     - 0.13
     - 0.56
   * - quantiser.hysteresis_mv
     - at most 2 mV (target)
     - –
     - 0.27
     - –
     - –
     - 0.27
     - 0.27
   * - ota_loop.pm1_deg
     - at least 55 deg
     - –
     - 66.7
     - –
     - –
     - 72.0
     - 75.5
   * - ota_loop.pm2_deg
     - at least 55 deg
     - –
     - 77.1
     - –
     - –
     - 81.2
     - 80.0
   * - ota_loop.cm1_pm_deg
     - at least 45 deg
     - –
     - 65.3
     - –
     - –
     - 68.2
     - 60.3
   * - ota_loop.cm2_pm_deg
     - at least 45 deg
     - –
     - 67.8
     - –
     - –
     - 71.0
     - 65.0
   * - ota_loop.tail_vsd_mv
     - at least 150 mV
     - –
     - 442.8
     - –
     - –
     - 555.6
     - 309.3
   * - ota_loop.pair_vsd_mv
     - at least 150 mV
     - –
     - 207.7
     - –
     - –
     - 236.6
     - 209.2
   * - ota_loop.gain1_db
     - at least 60 dB (target)
     - –
     - **58.1**
     - –
     - –
     - 63.7
     - 63.6
   * - ota_loop.gain2_db
     - at least 60 dB (target)
     - –
     - **58.0**
     - –
     - –
     - **59.3**
     - 65.1
   * - ota_loop.ugf_mhz
     - at least 12 MHz at ss_cold (target)
     - –
     - 15.5
     - –
     - –
     - 13.4
     - 20.6
   * - OTA output common-mode error
     - within 30 mV (target)
     - –
     - 15.8
     - –
     - –
     - 8.8
     - 11.5
   * - clkgen.gap_min_ns
     - at least 3 ns
     - 8.48
     - –
     - 4.03
     - 4.03
     - 4.80
     - 6.66
   * - clkgen.gap_max_ns
     - at most 12 ns
     - 8.61
     - –
     - 4.12
     - 4.12
     - 4.92
     - 6.83
   * - clkgen.dfall_min_ns
     - at least 1.5 ns
     - 3.17
     - –
     - 2.52
     - 2.07
     - 2.30
     - 3.61
   * - clkgen.dfall_max_ns
     - at most 6 ns
     - 5.27
     - –
     - 2.67
     - 2.67
     - 2.44
     - 4.54
   * - clkgen.high_min_ns
     - at least 175 ns
     - 180.8
     - –
     - 188.2
     - 188.1
     - 187.7
     - 183.5
   * - clkgen.edge_max_ns
     - at most 1 ns
     - 0.90
     - –
     - 0.53
     - 0.53
     - 0.49
     - 0.78
   * - clkgen.dac_hold_ns
     - at least 1 ns
     - 8.21
     - –
     - 3.83
     - 3.83
     - 4.63
     - 6.40
   * - clkgen.test_errors
     - 0
     - 0
     - –
     - 0
     - 0
     - 0
     - 0
   * - switches.boot_ron_kohm
     - at most 2 kohm
     - –
     - 0.22
     - –
     - –
     - 0.15
     - 0.32
   * - switches.dac_ron_kohm
     - at most 3 kohm
     - –
     - 0.85
     - –
     - –
     - 0.66
     - 2.10
   * - switches.boot_oxide_max_v
     - at most 1.2 V (sg13_lv rating)
     - –
     - 0.88
     - –
     - –
     - 1.04
     - 0.88
   * - lshift.errors
     - 0
     - 0
     - –
     - 0
     - 0
     - 0
     - 0

The lshift bench also runs both fixed supply crossings (VDD 0.85 V with VDDD
1.32 V, VDD 1.0 V with VDDD 1.08 V) at the process and temperature of every
run, so its count covers them as well.

3 Figures Outside Their Limits
==============================

Every row of the clock generator, the switches and the level shifter is met
at every crossing, and none of those blocks needed a change for them. Table 3
lists the figures that miss their row or design target, marked in bold in
Table 2.

.. list-table:: Table 3. Misses at the crossings
   :header-rows: 1
   :widths: 22 18 14 46

   * - Figure
     - Run
     - Value
     - Note
   * - quantiser.forward_mv
     - ss_cold_rc_bcs
     - 373.8 mV
     - Against the 350 mV of row quantiser_forward, which the configuration
       holds at ff_hot only. The bench gives 373.0 mV at the ss_cold corner
       itself (``signoff sim signoff/ampwell.toml quantiser --corner ss_cold
       --schematic``), so the cold transistors set it, not the passives. The
       well current of the same run at 0 °C is 0.13 nA.
   * - ota_loop.gain1_db
     - ff_hot_vdd_0v85
     - 58.1 dB
     - OTA 1 DC gain over the swing, against the 60 dB design target.
   * - ota_loop.gain2_db
     - ff_hot_vdd_0v85
     - 58.0 dB
     - OTA 2 DC gain over the swing, against the 60 dB design target.
   * - ota_loop.gain2_db
     - ff_hot_rc_wcs
     - 59.3 dB
     - OTA 2 DC gain over the swing, against the 60 dB design target.

4 Reruns After the OTA Resize
=============================

The OTA was resized after the runs above (the OTA failure note gives the
sizes). Its ``ota_loop`` bench was run again at the fast, hot and low-supply
crossing with ``signoff sim signoff/ampwell.toml ota_loop --corner ff_hot
--at vdd=0.85 --schematic`` at commit f7f0cab. OTA 2 now reaches 61.2 dB,
while OTA 1 stays below the design target at 57.9 dB. Every stability and
headroom row is met there. Table 4 gives the figures.

.. list-table:: Table 4. ota_loop at ff_hot with VDD at 0.85 V, schematic
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit or target
     - Value
   * - ota_loop.gain1_db
     - at least 60 dB (target)
     - **57.9**
   * - ota_loop.gain2_db
     - at least 60 dB
     - 61.2
   * - ota_loop.pm1_deg, pm2_deg
     - at least 55 deg
     - 60.9, 72.6
   * - ota_loop.cm1_pm_deg, cm2_pm_deg
     - at least 45 deg
     - 56.5, 61.8
   * - ota_loop.tail_vsd_mv, pair_vsd_mv
     - at least 150 mV
     - 439.3, 216.1

5 Whole Modulator at the Low-Supply Crossing
============================================

The whole modulator was run at ff_hot with VDD at 0.85 V and VDDD at 1.08 V,
on +0.5 of full scale, with ``signoff sim signoff/ampwell.toml dc_pos
--corner ff_hot --at vdd=0.85 --at vddd=1.08 --schematic`` (the quantiser
from its schematic). The first run, at commit f7f0cab, gave a ones error of
0.036 (density 0.714), which missed its row. It started from an operating
point with both integrators at VDD, and read the bitstream at DOUT, where
the simulated flip-flops can flip with no clock edge (the failure notes on
the modulator decks starting with both integrators at VDD and on false
flip-flop flips). The run of commit dbb7a68 starts the integrators from .ic
lines and reads the decision at the bit. Its transient stopped once, 0.38 us
in, and its first segment ran again. The figures below come from
``python3 -m ampwell.post`` (commit c57fd3f) on the joined segments,
because signoff gives none for a run that stopped and went on.

.. list-table:: Table 5. dc_pos at ff_hot, VDD 0.85 V, VDDD 1.08 V, schematic, commit dbb7a68
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - Value
   * - dc_pos.ones_error
     - at most 0.02
     - 0.00030
   * - dc_pos.ones_density
     - 0.75 ideal
     - 0.7497
   * - dc_pos.dout_mismatches
     - none (the simulator's flips, counted)
     - 8 of 287 clocks
   * - dc_pos.power_uw
     - at most 250 uW (row at tt)
     - 117.6

The ones error meets its row at this crossing.

6 Reruns After the Input-Pair Resize
====================================

The OTA's input pair was resized for noise at commit 6e12d86 (150 um by
1.5 um a device, Miller capacitors 34 um square; OTA failure note, section
10). Its ``ota_loop`` bench was run again at the three crossings that move
it, with ``signoff sim CONFIG ota_loop SETTINGS --schematic`` and the
configuration and settings of Table 1, at commit 6e12d86. Every figure meets
its row or target, the two OTA gains of Table 3 among them. Table 6 gives
the figures.

.. list-table:: Table 6. ota_loop at the crossings after the resize, schematic, commit 6e12d86
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Limit or target
     - ff_hot_vdd_0v85
     - ff_hot_rc_wcs
     - ss_cold_rc_bcs
   * - ota_loop.gain1_db
     - at least 60 dB (target)
     - 61.1
     - 69.1
     - 67.3
   * - ota_loop.gain2_db
     - at least 60 dB
     - 63.7
     - 64.8
     - 68.5
   * - ota_loop.pm1_deg
     - at least 55 deg
     - 58.6
     - 68.9
     - 64.4
   * - ota_loop.pm2_deg
     - at least 55 deg
     - 80.8
     - 83.4
     - 82.7
   * - ota_loop.cm1_pm_deg, cm2_pm_deg
     - at least 45 deg
     - 64.4, 69.0
     - 67.7, 71.8
     - 63.3, 67.7
   * - ota_loop.tail_vsd_mv, pair_vsd_mv
     - at least 150 mV
     - 441.2, 214.6
     - 554.0, 243.9
     - 333.5, 192.5

The whole modulator was run again at ff_hot with VDD at 0.85 V and VDDD at
1.08 V, on +0.5 of full scale, with ``signoff sim signoff/ampwell.toml
dc_pos --corner ff_hot --at vdd=0.85 --at vddd=1.08 --schematic`` at commit
6e12d86. Its transient stopped three times and went on, and ``python3 -m
ampwell.post`` of that commit gave from the joined segments a ones density
of 0.749818 (error 0.000182, within its 0.02 row), 8 of 287 clocks in which
DOUT differs, and 118.1 µW.
