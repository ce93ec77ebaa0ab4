# Forced voltage low by the divider switch

## Failure

The forced voltage was 2% to 3% low with the pump idle, for example 0.873 V for the 0.9 V
target (vtune_tb deck, schematic, typ).

## Cause

The switch that opens the vctrl divider when vtune is released sat in the bottom leg of a
30 kOhm divider. Its 450 Ohm on-resistance added to the bottom leg, and the feedback forced
vctrl low by twice its drop.

## Fix

The switch is an sg13_hv_nmos, whose leakage is negligible, and the divider uses 40 kOhm units
(360 kOhm in all), so the switch drop is about 1 mV. The idle error is now within 5 mV over the
five targets (vtune_tb deck, schematic, typ).
