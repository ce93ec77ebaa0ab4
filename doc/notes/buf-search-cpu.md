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

A sample now takes 67 CPU seconds for both buffers at the typical corner with
four decisions, and up to about 110 s at the slow and fast corners with seven
(buffer bench, schematic, quiet machine). That is still above the 45 s aimed at.
The trial length, set by the creep, is what is left to cut.
