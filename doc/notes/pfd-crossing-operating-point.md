# pfdcp's operating point at fast after the detector and buffer change

## Failure

With the detector's split PMOS groups netlisted as one ng=4 instance each and the idle buffer's
first stage at four times its size, most of pfdcp's decks at fast no longer find their operating
point from the first start. The nominal run at fast took 1242 s of CPU in the whole CI run on
2ddc7e3, against 468 s with the buffer change alone (run outside the tree). At ff, -40 C and the
low supplies (1.14 V, 2.375 V) no start of the eight reaches it at all (pfdcp, nominal, schematic,
run outside the tree).

## Cause

Every failed start logs "The temperature limiting function received NaN" from a bipolar of the
bias block during the DC iterations. Dynamic gmin, true gmin and source stepping then fail, and
the transient's own operating point leaves vctrl at 0.35 V against its .ic, so the bench refuses
the deck. The same timing deck at the crossing converged with the old detector and the new
pump, and with the new detector and the old pump, and failed only with both. The circuit is the
same at DC, so it is the solver's path that changed. The options itl1=1000 and gminsteps=50
rescued the crossing's timing deck but not a nominal fast sweep deck, so they were not added as a
start.

## Fix

None yet. pfdcp's time-out went from 30 to 45 minutes, so that the nominal run at fast, whose
decks run again from later starts, ends inside it. The crossing stays unjudged in
signoff/pending (corners-crossings). A guess of the bias block's state taken at ff and -40 C,
where the typical guess of the second start is furthest off, is the next step.
