# model: block decks without the logic's first gate

## What failed

The first run of the model bench at tt stopped in its first block deck with "unknown subckt: xfirst ... sky130_fd_sc_hd__clkbuf_1", and the bench gave no figure.

## Cause

The block decks load CLKOSC with the logic's first gate, a sky130_fd_sc_hd__clkbuf_1 in transistors, as every sign-off bench does. signoff adds that cell to a deck that names it, but a command bench gets in $SIGNOFF_NETLIST only the cells listed in its `cell` key.

## Fix

The model and logic benches list sky130_fd_sc_hd__clkbuf_1 in `cell` beside input_mux, vi_converter and core.
