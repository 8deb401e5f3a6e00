# input_mux: local interconnect spacing at the clamp gate

The first build of the layout with the VPTAT gate failed DRC at the power-down clamp. KLayout reported li.3 (local interconnect spacing of 0.17 um) at four places around (4.70, 14.6), and Magic reported the same rule at the same places (`signoff run signoff/frontend.toml --only drc,lvs`). LVS matched.

The clamp lies across between the VIN and VPTAT gates, and its gate is contacted on the ENB column to its right. It was placed 0.56 um left of that column, which left 0.145 um between the local interconnect at the ends of its strips and the li pad of the gate contact. The clamp now sits 0.6 um left of the column. Its diffusion is then 0.285 um from the VIN NMOS, where 0.27 um is required, and both decks pass with no other change.
