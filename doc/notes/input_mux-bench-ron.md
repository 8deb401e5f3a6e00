# input_mux bench: on-resistance at the pin voltage

The block bench takes each path's on-resistance from operating points with 10 uA drawn from VG, over 0.7 to 1.3 V in 50 mV steps. The first version set the selected source to the step voltage, so the test current dropped 100 mV across the 10 kohm sensor resistor, and the VIN path was measured 0.1 V below the VFORCE path (which drops only 10 mV across its 1 kohm). Two paths drawn as mirror images then read differently: at tt on the extraction, with the step at 1.0 V, the VIN path gave 1175 ohm and the VFORCE path 1593 ohm.

The selected source is now raised by the drop across its own resistor, so that both pins sit at the step voltage. Both paths then give the same figure at every corner on the extraction: at most 2029 ohm at tt, 5549 ohm at ss_cold and 1301 ohm at ff_hot (`signoff sim signoff/frontend.toml input_mux --corner CORNER`). At ss_cold the peak is at 0.9 V, where neither device has much overdrive, and the ends read 1848 ohm at 0.7 V and 1733 ohm at 1.3 V. The schematic's text had put each gate at about 1 kohm at ss_cold, which holds nowhere in the input range, and now gives these figures.
