# input_mux: via1 enclosure at the ends of metal2 rows

The first build of layout/input_mux.tcl failed DRC at the four switch gate contacts, where a horizontal metal2 row from a select-line column ends on a via1. KLayout reported m2.5 (metal2 enclosure of via1 of 0.085 um on two adjacent edges) and Magic met2.5 at the same places (`signoff run signoff/frontend.toml --only drc`).

The rows were 0.3 um tall and stopped 0.13 um past the via centre, which is just the edge of Magic's via1 contact, so the cut had 0.055 um of metal2 at the end and 0.075 um above and below. The rows now run 0.18 um past the via centre, as the metal2 columns already did, and both decks pass with no other change.
