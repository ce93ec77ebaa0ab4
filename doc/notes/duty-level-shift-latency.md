# duty_det: decision turns over 6 to 9 ns after the comparator

In the buffer bench the detector's dout turned over 6 to 9 ns after the
second gain stage (g2) crossed zero. At the slow corner (sample 1, I buffer,
run build/outputs/buffer_slow) g2 crossed at 27 ns and dout fell at 33 ns, and
at the typical corner (sample 1, Q buffer, run build/outputs/buffer_typ) g2
crossed at 31.3 ns and dout fell at 38.5 ns. The third stage and the follower
outputs (fp, fn) follow g2 within a nanosecond. The delay is in the mirror
node (mir), which the 20 uA level-shift pair slews across the gates of two
48 um PMOS at about 30 mV a nanosecond.

A trial that ends before dout has turned over reads the previous decision.
The walking search held every later trial 10 ns, so a code whose g2 crossed
late in the trial could be read on the wrong side. In typical sample 2 it
read I code 19 low at 34 ns while g2 stood at +13.5 mV, and the flip came out
one code high (run build/outputs/buffer_typ_base). An intermediate
version of the shortened search, which ended trials after 5 ns on |g2| alone,
read it wrong often. Every one of the ten samples at the slow corner, and six
of the ten at the fast corner, had at least one trial whose dout disagreed with
a g2 of more than 10 mV (runs build/outputs/buffer_slow and buffer_fast,
checked trial by trial from the waveforms).

The bench now holds a trial until dout agrees with the sign of g2, up to
20 ns, unless |g2| is within 5 mV of zero. The circuit is unchanged. The
logic's trial after a code change must allow the averager's settling and this
latency, about 20 ns at the slow corner, before it reads dout.
