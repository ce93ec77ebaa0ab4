# Duty tables missing, and the table bench failing or running long

## Failure

The logic bench stopped before its first case, because bench/tables held no duty_typ.json,
duty_slow.json or duty_fast.json. The bench that writes them (`dutytable`) failed in three ways:

| Run | Corner | Result |
|---|---|---|
| build/logic/dutytable_typ | typ | transistor run complete in 4.2 CPU minutes, then "TypeError: not enough arguments for format string", no table |
| build/logic/duty-tables (first) | fast | "NameError: name 'vdd' is not defined" inside the buffer bench's trim search, no table |
| build/logic/duty-tables (second) | slow | over 18 CPU minutes in ngspice and still running when it was stopped, against 5.6 minutes for the same corner before |

## Cause

The table's run description held "50% input" inside a string formatted with `%`, and Python read
"% i" as a conversion. The error came after the simulation, in a line that no test reached.

The table bench built its deck with the buffer bench's trim search. That search is tuned for the
CPU time of the buffer's mismatch samples and was being changed at the time, so the table bench
first caught a broken version and then one under which the slow corner ran more than three
times as long. The table needs none of that search's speed-ups.

## Fix

The description is formatted with `%%`. The table bench now has a deck of its own. It walks the
I trim code one step a trial (20 ns for the first, 10 ns for the others) to the detector's flip
with chop low and then with chop high, and holds the fixed codes and the codes either side of
each flip for 10 ns. It takes only the sources, cells and code helpers from the buffer bench.
The thresholds, the table record and the detector clock's phase are reached by pytest. The
record names the command, the netlist, each cell file and both scripts by digest, as the
oscillator tables do, and each table is written into the run folder and into bench/tables.

The three tables were then made by
`signoff sim signoff/azote.toml dutytable --corner typ,slow,fast -j 1 --out build/logic/duty-tables`.
The slow corner took 349 CPU seconds.
