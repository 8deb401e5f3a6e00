# input_mux: three transmission gates in the same outline

The mux with the temperature channel has 28 logic transistors where it had 16, and a third transmission gate. The cell is still 12.2 x 17.9 um (218.38 um2 from signoff's LVS, against the row's 250 um2).

The logic would not fit as before. One generated device per column at the old pitch of 1.4 um needs 14 columns and a width of about 20.6 um. We now draw the logic as seven groups, each one run of diffusion in which neighbouring devices overlap on their common strip, 0.44 um from gate to gate. The groups sit 0.7 um apart, strip to strip. Only devices of one width share a group, so that no diffusion has a step next to a gate. Each inverter therefore stands alone or shares its rail strip with another inverter.

| Group, left to right | Gates | Output strips |
|---|---|---|
| SELV inverter | SELVB | SELV |
| SELV NAND3 | TSELB, TMB, EN | SELVB |
| TM and EN inverters | TM, EN | TMB, ENB |
| SELT NAND2 | EN, TSEL | SELTB |
| SELT and TSEL inverters | SELTB, TSEL | SELT, TSELB |
| SELF NAND3 | EN, TM, TSELB | SELFB |
| SELF inverter | SELFB | SELF |

The gates are contacted on five metal1 tracks in the channel, and the poly pads there are 0.27 um wide across the gate line so that they clear the neighbouring gate. The SELV and SELF groups are mirror images about the centre line, as are the VIN and VFORCE gates above them. The VPTAT gate sits on the centre line with its PMOS and NMOS meeting the VG bar as the other two do. Its VPTAT strips cross the bar on metal2, and VPTAT is labelled on that metal2 inside the cell. The power-down clamp moved to the gap between the VIN and VPTAT gates, next to the ENB column that drives it.

LVS matches with the schematic's 35 transistors, and both DRC decks pass (`signoff run signoff/frontend.toml --only lock,drc,lvs,pex,faults`).
