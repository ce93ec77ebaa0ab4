# vtune: threshold sweep over the CPU budget

## Failure

The vtune_tb deck took 101 s of CPU at typ, 99 s at slow and 242 s at fast (signoff sim of
vtune_tb at the three corners, one after the other, schematic, build/blocks/vtune_tb). Doubled for
a whole CI run, the fast corner needs about 8 CPU minutes, over the 6 minutes that a block bench
may take and close to its own 8-minute time-out.

## Cause

The window thresholds came from a DC sweep of the released copy's vctrl from 0.2 V to 1.0 V in
0.5 mV steps. Every point of the sweep also solves the fifteen forced copies, and at fast the sweep
fell back to dynamic gmin stepping several times on nodes of the forced copies. A coarse 10 mV
sweep followed by two 0.5 mV sweeps around the trip points was tried and still took 226 s at fast,
because each new DC analysis starts from its own operating point with gmin stepping.

## Fix

Two more released copies, each with its own bias block, are held at the trip point of one
comparator by a servo on vctrl in the testbench (vctrl = 0.9 V - (high - 0.6 V), and
vctrl = 0.3 V + (low - 0.6 V)). The thresholds are then read from the single operating point, and
the deck runs no sweep. The servo leaves each comparator output within 15 mV of 0.6 V, and the
trip points agree with those of the 0.5 mV sweep within 0.2 mV.

The table compares the two methods at each corner.

| Corner | Sweep threshold error (mV) | Servo threshold error (mV) | Sweep CPU (s) | Servo CPU (s) |
|--------|----------------------------|----------------------------|---------------|---------------|
| typ    | 3.82                       | 3.87                       | 101           | 22            |
| slow   | 10.17                      | 10.14                      | 99            | 26            |
| fast   | 14.44                      | 14.49                      | 242           | 33            |

The servo figures come from build/blocks/vtune_tb_new (schematic, bias block in the bench). The
force error is unchanged at 8.0, 15.5 and 17.4 mV. leak_window_na is now the largest released
leakage at 0.3 V, 0.6 V and 0.9 V, the ends and the middle of the control window, in place of the
largest over the former 0.2 V to 1.0 V sweep.
