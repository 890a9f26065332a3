# testctl Width Warnings in Verilator Lint

## 1 What Was Seen

`make logic` runs `verilator --lint-only -Wall` on testctl and builds it with `verilator --cc --build -Wall` (Verilator 5.046). On the testctl of commit a88b815 both stopped with three WIDTHEXPAND warnings, one for each end-of-state comparison (lines 105, 115 and 127):

```
%Warning-WIDTHEXPAND: rtl/testctl.sv:105:31: Operator EQ expects 32 bits on the LHS, but LHS's VARREF 'edges' generates 11 bits.
```

The self-checking testbench and the reset test passed on the same RTL in Icarus 13 (`failures = 0`, `reset_unknown = 0`), and Icarus with -Wall gave no warning.

## 2 Cause

The sequence lengths are `localparam int`, so `SettleEdges - 1`, `CountEdges - 1` and `CodeBits - 1` are 32-bit expressions, and each was compared with the 11-bit edge counter. The comparisons were correct, because every value fits in 11 bits, but -Wall reports any implicit extension, and the logic target must build with no warning.

## 3 Fix

Each comparison now casts its constant to the counter's width, as in `edges == 11'(CountEdges - 1)`. The behaviour is unchanged. After the fix both Verilator steps are clean, and `make logic` prints `failures = 0` and `reset_unknown = 0`.
