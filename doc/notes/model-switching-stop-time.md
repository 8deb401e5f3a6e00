# Model: a switching run ended with "timestep too small" at its stop time

## What failed

In the CI run at 4f4390a, the first with the temperature channel, the model bench failed at tt and ss_cold and the logic bench at tt. The run of the pair switching three times (model/blocks.py, switching_delay) stopped with `Timestep too small; time = 1.8793e-07, timestep = 2.5e-23` at 0.7 V and tt, and at 2.2727e-07 at 0.8 V and ss_cold. Each time was exactly its run's stop time. The same runs had passed before input_mux gained its third gate, and they passed again when the stop time was moved by one part in 20000.

## Cause

The stop time was 7 rises of the ramp plus 20 ns, printed to five digits, and both failing values fell half a step of 20 ps after a whole number of steps. ngspice's last step to the stop time then came out at 2.5e-23 s, below its minimum step, and it aborted the run. Which runs hit this depends on the last digits of the rise, so a small change of the input mux's capacitance was enough to bring it out.

## Fix

The stop time is rounded up to a whole number of 20 ps steps (switching_stop) and printed to seven digits. Both failing runs then end normally in the CI clone, and the model bench passes at tt, ss_cold and ff_hot, its agreement figures within 0.003 percentage points of those before the mux changed (signoff sim of 2026-12-26 against the CI run at 9a9d80b). tests/test_model.py checks that the stop time is a whole number of steps.
