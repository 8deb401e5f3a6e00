# Shaper testbench: operating point takes the DC value

ngspice 45 starts a transient from the source's DC value when one is given, not from the value of its pulse at time zero (the log says "dc value used for op instead of transient time=0 value"). The drain sources in benches/blocks/shaper.sp carry a DC value for the trip-point sweep, so the first transients began from a state that the pulses then jumped away from.

The testbench now sets the DC values of both drain sources to the pulses' starting levels (D1 at VDDA, D2 at VDDA minus the swing) before each transient, and to the crossing level only for the DC sweep.
