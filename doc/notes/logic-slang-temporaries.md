# Sequencer temporaries read as registers by read_slang

## Failure

The first sequencer declared its step flags and next-code variables inside the clocked branch of
its always_ff block. Yosys with read_slang gave 13 warnings of the form "asynchronous load value
missing for variable" on them (`read_slang rtl/*.sv; synth -top azote_logic`). Verilator lint
and Icarus accepted the code.

## Cause

The block has an asynchronous reset, and read_slang treats every variable that the block
assigns as state that the reset must load. The temporaries were assigned in the clocked branch
only, so the reset branch gave them no value, although each one is written before it is read.

## Fix

The temporaries are declared at the top of the block and given a value in both branches. Synthesis
now reads and maps the logic with no warning, to 2034 generic cells with the same 380 flip-flops
as before.
