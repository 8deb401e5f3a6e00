# vi_converter: metal1 spacing at the inverter NMOS gate contact

## What failed

The first drawing of layout/vi_converter.tcl failed DRC at the enable inverter's NMOS MI2 with met1.2 in Magic and m1.2 in KLayout (metal1 spacing under 0.14 um, at about (120.8, 3.59)).

## Cause

MI2 is a single W=1 finger with its gate contact below the diffusion. The via that takes EN up to metal2 sat on that contact, and its metal1 pad, 0.32 um tall, came closer than 0.14 um to the bottom end of the drain strip's metal1.

## Fix

The via sits 80 nm lower, 0.7 um below the device centre, and the EN jog on metal2 moved with it. The gate pad and the via still overlap, and DRC passes in both decks.
