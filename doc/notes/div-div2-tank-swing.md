# div2: divider-chain bench short of the tank's swing range

## Failure

The divchain bench drove the chain at 0.869 Vpp and 0.929 Vpp, the spread of band 18 over the
three corners in the vco bench. The range bench reads 0.777 Vpp at band 0 and 1.080 Vpp at band 31
(both at slow, 0.3 V and 0.9 V), so the stress rows of div2_iq and div2 did not see the smallest
and largest swing that the oscillator gives the chain.

With the drive widened to that range, the slow corner gave no value for any divchain row
(build/blocks/divchain_swing_slow). At the larger swing the third fb edge came at 10.2 ns, and the
fifth, which the division ratio and every later measure start from, fell after the end of the
15 ns run.

## Cause

The drive was set from one band. The run length left no room for a later start of the TSPC
divide-by-four, whose first edges move by whole input cycles with its power-up state.

## Fix

The tank drive is 1.611 mA and 2.244 mA, which gives 0.777 Vpp and 1.079 Vpp at typ, and each run
lasts 16 ns. The bench's time-out went from 10 to 12 minutes to stay at least twice the CPU time
of a loaded CI run. The table gives the rows at each corner with the new drive (divchain bench,
schematic, runs build/blocks/divchain_swing16_typ, _slow and _fast).

| Corner | Tank swing (Vpp) | div2_iq Vbc max (V) | div2_iq Vce min (V) | div2_iq Vce max (V) | div2 Vbc max (V) | div2 Vce min (V) | div2 Vce max (V) | CPU (s) |
|--------|------------------|---------------------|---------------------|---------------------|------------------|------------------|------------------|---------|
| typ    | 0.777, 1.079     | 0.244               | 0.535               | 1.110               | 0.255            | 0.457            | 1.141            | 119     |
| slow   | 0.763, 1.065     | 0.192               | 0.449               | 1.011               | 0.241            | 0.410            | 1.043            | 118     |
| fast   | 0.772, 1.073     | 0.273               | 0.587               | 1.191               | 0.261            | 0.512            | 1.215            | 129     |

The chain divides by 32 at both swings and every corner. The largest swing raises the worst
forward Vbc of div2_iq from 0.266 V to 0.273 V at fast. The iqdiv bench still drives the divider
at the band 18 swings.
