# CI: the other configurations beside azote.toml

## Failure

CI was changed to run signoff/div2_iq.toml and the tests beside signoff/azote.toml, at a lower
priority (nice 10), on the cores that the three whole loop runs of azote.toml leave idle for
most of its run. In the whole CI run on 0646f24 every iqdiv run of div2_iq.toml then ran past
its 5-minute time-out, and its spec stage failed after 1433 s. The tests passed, in 130 s against
14 s alone.

## Cause

At the lower priority the iqdiv runs got almost no CPU while azote.toml's first benches held
all eight cores, and a bench's time-out counts wall time.

## Fix

CI runs the configurations one after the other again, then the tests. The run was stopped
after 30 minutes, once the failure of div2_iq.toml was certain, and a new one was started.
