# Varactor gate resistors too short to draw

## Symptom
Magic's full rules flagged the two varactor gate resistors, w = 0.69 um and l = 0.5 um, with 'xhrpoly resistor width < 0.35um (P+ poly.1a)'. The kit's own generator gives the same error for a 0.69 by 0.5 um res_high_po, and none from l = 0.51 um on.

## Cause
Magic takes the resistor body between the contact regions, and on a 0.5 um body what is left is under its 0.35 um minimum.

## Fix
xrv1 and xrv2 are 0.51 um long in the schematic and the layout, about 2 % more resistance (0.76 kohm), so the varactor gates settle as before after a vctrl step.
