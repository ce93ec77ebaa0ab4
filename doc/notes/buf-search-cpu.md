# buffer bench: a sample took minutes

A sample of the first buffer bench took about 4 CPU minutes on a quiet machine
for one buffer, and 680 to 700 s in a whole CI run, against 0.75 and 1.5
minutes for both buffers.

The time went into transient length. Each of the twelve trials of the two
binary searches started from the operating point and ran 21 ns, six more runs
of 21 ns checked the detector on ideal inputs, and six short runs swept the
trim, about 400 ns in all. Measured on 10 ns of the two-buffer deck (typical
corner), the bias block took 23% of the time, although it carries no signal,
and the buffers and detectors took about equal shares of the rest.

The bench now runs one continuous transient a sample, paused between trials
with stop and resume, so that the mismatch draw, the averager and the devices'
temperatures carry over from one trial to the next as in the chip. Both buffers
search in the same trials. The bias block gives its two currents in an
operating-point run of its own and sources stand in for it in the transient.
The detector check on ideal inputs stays in the dutydet bench. Each search
starts at a code predicted from the averaged output at two codes and walks one
code a trial to the flip, where a binary search would also end, so a sample
needs four to seven decisions in place of twelve.

Shorter trials were tried and dropped. With 5 ns trials the codes came out one
or two steps away from those of 15 ns trials, because the output duty creeps
for tens of nanoseconds after a change (see the trim reference and self-heating
notes). The first trial lasts 20 ns and every later one 10 ns. A run with
twice those lengths, on the same nominal devices at the typical corner, gave
the same codes.

A sample then took 67 CPU seconds for both buffers at the typical corner with
four decisions, and up to about 110 s at the slow and fast corners with seven
(buffer bench, schematic, quiet machine). On this machine, with about five
other simulations running, the same bench took 129 s and 133 s for typical
samples 1 and 2, eight trials and 97 ns of transient each (run
build/outputs/buffer_typ_base).

## Where the time goes now

The transient runs at its 3 ps step limit almost throughout: 48311 points in
117 ns, median step 3 ps (typical sample 1 rerun, build/outputs/exp_buf_klu).
That limit is the 50 steps of a 6.4 GHz cycle that a timing measurement needs,
so it stays, and CPU time follows the simulated time at 1.2 to 2 s a
nanosecond, by corner and by the load on the machine. KLU in place of the
default solver took 139 s for 117 ns against 120 s for 97 ns and was dropped.
The trimmed duty read 1 ns to 3 ns after the last code change agreed within
0.003% with the duty read 19 ns to 21 ns after it in the same run, so the short
final hold stays.

In the walking search every trial was 10 ns, although most decisions are
clear much sooner. After a one-code change the detector's second gain stage
(g2, about 67 mV a code at the typical corner) is within 5 to 9 mV of its
settled value after 5 ns and within about 1 mV after 10 ns. Only the trials
next to a flip need the full length.

## Changes

- A trial holds its code for whole periods of the 200 MHz decision clock. It
  may end after 5 ns when |g2| at the clock edge exceeds 25 mV, plus 10 mV for
  every code of the change beyond the first, and dout already agrees with the
  sign of g2. After 10 ns it ends as soon as dout agrees, or when |g2| is
  within 5 mV of zero, and after 20 ns in any case. The first trial after the
  operating point ends after 10 or 15 ns only when |g2| exceeds 80 mV, and
  otherwise runs 20 ns.
- Each trial also reads g1, which is linear over the whole trim range. The
  slope over the search's last two codes gives the code where g1 crosses
  zero, and the next trial goes there, kept inside the codes still open. The
  second search starts from the first search's slope, turned over. The flip is
  still the highest code at which dout reads low, found from decisions alone.
- A later trial may also end after 5 ns when g2 has moved away from zero
  since the previous clock edge and |g2| exceeds 10 mV, because g2 settles
  without overshoot and then only moves further away. In the three-sample runs
  below g2 moved back by 0.8 mV at most after such a reading. The trial after
  the chopper turns keeps its 10 ns, since the turn first kicks g2 the wrong
  way.

The agreement of dout with g2 was added after the ten-sample runs at the slow
and fast corners. The detector's level shift turns dout over 6 to 9 ns after
g2 crosses zero (level shift latency note), so those runs, which ended trials
on |g2| alone, read some decisions from the previous code. Their CPU times
stand, but their duty figures do not.

Holding the averager nodes at the limiter's common level for the operating
point was tried and dropped. The two probe codes at the start drive the
averager to full scale anyway, and the first trial was not shortened
(build/outputs/buffer_typ_try2, typical sample 1).

## Results

The table gives the CPU time of a sample (buffer bench, schematic, this
machine with about five other simulations running). The ten-sample runs used
the search without the dout check, and the three-sample runs the search as it
now stands.

| Corner | Samples | Transient to the trimmed codes | CPU time a sample | Run |
|---|---|---|---|---|
| typical, walking search | 2 | 94 ns | 129 s and 133 s | build/outputs/buffer_typ_base |
| slow | 10 | 49 to 79 ns | 78 to 139 s, mean 109 s | build/outputs/buffer_slow |
| fast | 10 | 59 to 79 ns | 127 to 171 s, mean 143 s | build/outputs/buffer_fast |
| slow | 3 | 89 to 99 ns | 144 to 161 s, mean 152 s | build/outputs/buffer_slow3 |
| typical | 3 | 79 to 84 ns | 120 to 160 s, mean 137 s | build/outputs/buffer_typ3 |

A sample is still over the 1.5 minutes of the budget at every corner, and
the search that waits for dout is no faster than the walking search it
replaced, which was as quick as it was only because it read some decisions
early (level shift latency note). The cold fast corner costs about 2 s a simulated nanosecond and
the others about 1.6 s on this machine. Every search needs the first trial,
the trial after the chopper turns and two trials next to each flip, and at
the slow corner those can last up to 20 ns while dout turns over. The
trial structure could not reach 90 s with that detector.

## Faster level shift

The detector's level shift now turns dout over 0.5 to 1.4 ns after g2
crosses zero (level shift latency note), and later trials end on the rule of
g2 moving away from zero. The table gives the ten-sample runs with both
(buffer bench, schematic, this machine with five or six other simulations
running).

| Corner | Samples | Transient to the trimmed codes | CPU time a sample | Run |
|---|---|---|---|---|
| typical | 10 | 49 to 79 ns, mean 66 ns | 80 to 123 s, mean 101 s | build/buffer3/buffer_typ |
| slow | 10 | 69 to 99 ns, mean 78 ns | 105 to 150 s, mean 130 s | build/buffer3/buffer_slow |
| fast | 10 | 49 to 79 ns, mean 66 ns | 98 to 159 s, mean 127 s | build/buffer3/buffer_fast |

Every row of the bench was met at the corners it is kept at. The buffer_power
row, kept at the typical corner only, read 15.7 to 16.1 mW at fast, the same
as in build/outputs/buffer_fast. Every decision agreed with the sign of g2
wherever |g2| exceeded 5 mV, checked trial by trial from the waveforms.
Typical and slow samples 1 to 3 gave the same flips and codes as the
three-sample runs above.

Applying the rule to the first trial as well was tried and dropped. It ended
typical sample 1's first trial 5 ns sooner, while the cell was still warming
from the operating point, and a Q flip that sat within 4 mV of zero moved by
one code (build/buffer3/buffer_typ_rule2).

A sample is still over the 90 s budget at every corner. In a typical sample
the probes and the first trial take about 20 ns, the trial after the chopper
turns 10 ns and the four or five later trials 35 ns. Half of those later
trials run longer than 5 ns, because their code leaves g2 within a few
millivolts of zero or still moving towards it. At the slow corner the later
trials take 46 ns and three in four run longer than 5 ns. Part of that is the
read of dout 0.25 ns after the clock edge, which comes before dout has
finished turning over at the slow corner. In the slow run 35 of 296 clock
edges were read on the old side of the turn, and a trial whose decision came
at such an edge ran one clock period longer. Reading dout later after the edge
was not tried.

## Attempts at the budget

The budget is 90 s of CPU a sample in a whole CI run. The table gives the
three attempts in order, with the mean CPU time a sample on this machine with
other simulations running. The row stays open in signoff/pending.

| Attempt | Change | CPU time a sample | Run |
|---|---|---|---|
| 1 | one continuous transient a sample, walking search | 129 s and 133 s (typical, 2 samples) | build/outputs/buffer_typ_base |
| 2 | trials that end early, held until dout agrees with g2 | mean 137 s (typical), 152 s (slow) | build/outputs/buffer_typ3, buffer_slow3 |
| 3 | faster level shift, trials that end when g2 moves away from zero | mean 101, 130 and 127 s (typical, slow, fast) | build/buffer3 |
