# conv_ctrl: oscillator domain stuck unknown under d_cosim

## What failed

The first run of the development bench never opened the window. DONE rose 8.25 us after EN with COUNT at 0, which is the ready timeout, although CLKOSC was toggling at the bridge.

## Cause

The ivlng shim sets every input port to 0 when the Verilog simulation starts, without producing an event. With EN low from time 0 there is therefore no falling edge on EN, and the asynchronous resets never fire. The REFCLK domain recovers at its first clock edge because its flops test EN on every edge, but the CLKOSC domain has no clock while EN is low (the oscillator is off). When EN rises, the reset synchroniser shifts ones in and its output goes from unknown to 1, which is not a falling edge either, so the ready counter stays unknown and the ready flag never reaches the REFCLK domain. A plain Icarus testbench that initialises EN to 0 in its declaration shows the same thing. Silicon does not have this problem, because a flop held in reset is cleared by the level.

## Fix

In spice/converter.spice the bridge reads EN through a behavioural source (`benpor`) that is high until 1 ns, low until 2 ns, and follows the pin after that. The logic thus sees one clean power-on reset edge in every bench, whatever the bench does with EN. The RTL was left as it is.

Testbenches that drive the RTL directly (the self-checking bench, the reset test and gate-level runs) must give EN a real falling edge after time 0, for example by starting it at X or 1.
