# Test-Mode Logic Through Verilator Across Segments

## 1 Design

The test-mode deck runs as the chain of 4 us segments of the DC decks, with testctl in the bench wrapper testctl_segment, built by `make rtl` through `ngspice vlnggen` into `build/rtl/testctl_segment.so` and loaded by d_cosim (`bench/testctl_verilator.spice`). The wrapper writes testctl's registers to `testctl_registers.txt` in the run folder after every evaluation that changes one and reads them before its first evaluation. The segment chain keeps that file with each new checkpoint and puts it back for a retry from that checkpoint (`carry` in `bench/segments.spice`, `--carry` of `ampwell.restart`). The first segment, and its retries, start with no file and take the deck's own reset pulse. Table 1 gives the register word, written as 12 hexadecimal digits.

| Bits | Register |
|---|---|
| 0 | CLK as testctl sees it |
| 1 | RST_N as testctl sees it |
| 2 | bit_captured |
| 3 | dout |
| 4, 5 | test_meta, test_sync |
| 8:6 | state |
| 19:9 | edges |
| 31:20 | total |
| 43:32 | code |
| 44, 45 | sdo, tdone |

## 2 What Was Seen

A digital-only deck (testctl_segment through the segment chain, a 50-ohm clock and a bit high in 3 of every 7 clocks, 1068 clocks in 105 segments, no stop) decoded no code: TDONE was high for 7 samples, not 12, and DOUT lost high bits at several segment starts. The register file at the last boundary held tdone = 1, so the model had carried it, but the deck's TDONE stayed low after the load.

The first build of the wrapper did not load in d_cosim, with "undefined symbol: testctl_registers_save".

A wrapper that set CLK from the checkpoint in an initial block would have shown testctl a false rising edge wherever a checkpoint lies with CLK high. This was read in the code that Verilator 5.046 generates (`_eval_static` takes the level that the first edge is judged against before any initial block runs), not met in a run.

## 3 Cause

d_cosim's Verilator shim (verilator_shim.cpp of ngspice 45) reports an output only where it differs from `previous_output`, a static array of the library, while d_cosim starts every output low at each load. The library stays mapped after d_cosim's dlclose: it holds 18 STB_GNU_UNIQUE symbols and registers a thread-local destructor through `__cxa_thread_atexit`, and either keeps glibc from unloading it. A high output that was also high at the end of the last segment was therefore never reported again. The shim makes a fresh model at each load, which is why a counter's count started from zero in each load.

vlnggen links the library from its shim, verilated.o, verilated_threads.o and the model's archive only, so the wrapper's DPI object was left out.

## 4 Fix

- The wrapper has a fifth input, READY, which rises 10 ps into every segment from a source that follows the segment's own time. The outputs are held low until it rises, so every high output is reported again about 2 ns after each segment starts, well ahead of the first sample a quarter period after a rising edge (at least 3.9 ns after a boundary, because the 4 us boundaries fall at multiples of 0.04 of a period).
- The Makefile links the library again with the wrapper's DPI object after vlnggen.
- CLK and RST_N start at their checkpoint levels in their declarations and then follow each change of their pins, so the first evaluation after a load shows testctl no edge that the analog run did not make.
- The register file is read and written with C stdio through DPI, because the shim deletes the model's VerilatedContext at the end of setup and Verilator keeps the file table of `$fopen` there.

With these changes the digital-only deck gave code -146, equal to the counted bits and to the count of its bit pattern, TDONE on rising edge 1058, and DOUT equal to the bit one clock later in all 1068 clocks. `tests/test_testmode_wrapper.py` holds the wrapper, loaded as d_cosim loads it, against one uninterrupted Icarus run of testctl, and `tests/test_testmode_ports.py` holds the deck's node order to known patterns on DOUT, SDO and TDONE.

## 5 Results

Table 2 gives the whole test-mode run at tt (`signoff sim signoff/ampwell.toml testmode --corner tt -j 1`, extracted quantiser, every other block from its schematic), read from the joined segments by `ampwell.post testmode` and `ampwell.topcheck --bench testmode`. signoff voids the run because its log holds "Timestep too small". Five segment attempts stopped (at 184, 248, 284 twice and 360 us of the run) and ran again from their checkpoints with their registers.

| Figure | Value |
|---|---|
| Code shifted out, and code of the counted bits | 0 and 0 LSB |
| TDONE | rising edge 1058, and the last shifted bit reached |
| Newton iterations per clock, whole run with the stopped attempts | 1743.0 |
| Newton iterations per clock, without the stopped attempts | 1680.2 |
| CPU time of the whole run | 60.0 minutes, with about eight other simulations on the machine |

The bridges cost no more than those of Icarus. The 20-clock speed_rtl deck at tt, rerun with its Icarus block replaced by this include, took 32,761 Newton iterations (1638.1 per clock, 6,453 accepted points) against 33,085 (1654.2 per clock, 6,446 accepted points) with Icarus.
