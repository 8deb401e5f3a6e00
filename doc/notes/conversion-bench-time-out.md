# conversion bench: time-out in CI

## What failed

In the first CI run with the model, logic and flow benches, the conversion bench gave no value at any corner: ngspice had not finished after the bench's 10 minutes, and the conversion, conversion_typical, count_rises and window_after_settle rows failed as not measured.

## Cause

Alone on an idle machine the conversion bench at tt took 9 min 4 s (`signoff sim signoff/converter.toml conversion --corner tt`, after that CI run). The same deck with the previous conv_ctrl, also alone, had used 9 min 14 s of CPU and was still running when it was stopped, so the logic change was not the cause; the bench is simply close to 10 minutes on this machine, and with the model's block runs and 30 mismatch samples on the other cores it ran longer. signoff started it sixth, about 2 minutes into the run.

## Fix

The conversion bench's time-out is 25 minutes, and it is listed first, with the model bench second, so that the two longest runs start at once. The model's fine sweep takes 31 inputs 20 mV apart in place of 61, which halves its longest block run.
