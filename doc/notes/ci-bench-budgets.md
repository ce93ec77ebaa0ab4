# Loop, model and pfdcp runs over their CPU budgets

## Failure

The whole CI run on c36b017 was green in 72 minutes 29 seconds, but three benches took more CPU a
run than the plan's CPU budget gives them with every core busy (Azote-Quad architecture,
section 5). The figures are read from each run's command.log.

| Bench | typ | slow | fast | Budget a run |
|---|---|---|---|---|
| loop, ngspice CPU | 2363 s | 2165 s | 3042 s | 2400 s |
| model, bench CPU | 535 s | 623 s | 704 s | 600 s |
| pfdcp, largest of 33 runs | | | 105 s | 90 s |

## Cause

Not measured one cause at a time. Three candidates were seen in the logs. The detector sized for
matching has 82 MOS devices against 58, and the reworked pump's replica at four times the
output's scale has more and larger devices. At slow and fast, the first operating point of the
pump's dc deck (pump_start) fails, and the bench falls back to a 1000 ns transient from rest: its
pump decks take 72 s at slow and fast against 9 s at typ in the loop bench. The failure did not
show when the same deck was run alone outside CI at slow, which exited normally, so its cause is
not known. The bench keeps only the log of the retry, under the same name.

## Fix

None yet. Each bench stands in signoff/pending (budget-loop, budget-model, budget-pfdcp) with its
figure. The next steps are the pump deck's operating point at slow and fast, and a look at where
the loop's whole-run transient spends its steps.
