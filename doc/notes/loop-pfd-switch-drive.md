# Loop: transistor PFD with the behavioural pump

## Failure

With the transistor pfd swapped into the loop (transistor bias, filter and divider chain,
behavioural pump and oscillator), the lock run settled with fb lagging ref by 60 ps
(lock_skew_ps 60.4, typical corner, schematic and model).

## Cause

The behavioural pump switched its up current on the up port. The transistor pump switches it on
upb (low), and the detector shapes its outputs for that pump: upb is the delayed drive of the
output switch and up is the idle-switch drive, which rises about 70 ps later than dn at zero
skew. Keyed on up, the behavioural pump saw a shortened up pulse and the loop moved fb late to
balance it.

## Fix

The behavioural pump now takes upb (low) for up and dn (high) for down, as the transistor pump
does. A detector and pump bench with the behavioural pump then balances within 10 ps of zero
skew. The pfd is swapped into the loop together with the transistor cp.
