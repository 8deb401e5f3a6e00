# Trim points

The two-point trim draws a line through the test-mode counts at V_A and V_B, so what it leaves is the bow of the transfer curve against that line. We fix V_A = 780 mV and V_B = 1230 mV for every part (tools/trim.py).

The points were chosen from the transfer bench's seven frequencies at tt, ss_cold, ff_hot and the eight crossings of doc/crossings.md. The run was `signoff sim benches/crossings/converter.toml transfer --corner ...` with all eleven conditions, made on 2026-12-25 outside CI (extracted core, input_mux and vi_converter from their schematics). `python3 tools/trim_points.py RUN_FOLDER` then fits a cubic spline through each condition's seven frequencies, tries every pair 10 mV apart with V_B at least 200 mV above V_A, and keeps the pair whose worst error at the seven inputs, over all conditions, is least. Quantization, rounding and the test-mode path are not in these figures; the trim bench measures them.

Worst error at the seven inputs in mV, for the chosen pair, the Chebyshev nodes of the range and the ends of the range:

| Condition | 780 and 1230 mV | 788 and 1212 mV | 700 and 1300 mV |
|---|---|---|---|
| tt | 5.86 | 6.81 | 11.59 |
| ss_cold | 9.05 | 9.56 | 10.37 |
| ff_hot | 12.69 | 14.37 | 22.95 |
| ss_cold_high_supply | 7.92 | 8.36 | 9.45 |
| ff_hot_low_supply | 12.67 | 14.09 | 22.87 |
| ff_hot_high_rc | 8.07 | 9.10 | 14.59 |
| ss_cold_low_rc | 13.01 | 13.73 | 15.76 |
| sf_cold | 5.13 | 5.95 | 10.08 |
| sf_hot | 9.81 | 10.68 | 17.49 |
| fs_cold | 11.08 | 11.71 | 13.53 |
| fs_hot | 7.19 | 8.04 | 13.86 |

The chosen pair leaves at most 13.0 mV (2.17% of span), against 14.4 mV for the Chebyshev nodes. The fast corners bow both ways, low in the middle and high at both ends, with the top end a little higher, which pulls V_B in from the 1.24 V that the plan estimated. ss_cold_low_rc now sets the worst case, at 0.7 V. Its error is +13.0 mV there and under 6 mV elsewhere, because the slow input device bends the bottom of its curve.

Signed errors with the chosen pair at the three corners (mV):

| Condition | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V | 1.3 V |
|---|---|---|---|---|---|---|---|
| tt | +5.86 | -1.02 | -4.38 | -5.86 | -5.11 | -1.71 | +5.59 |
| ss_cold | +9.05 | -1.18 | -3.40 | -3.52 | -2.66 | -0.81 | +2.47 |
| ff_hot | +9.00 | -1.89 | -9.23 | -12.69 | -11.11 | -3.67 | +11.72 |

That leaves about 5 mV of the 18 mV limit for the count's quantization (a 64 us count is 0.4 to 0.8 mV), the rounding of the codes and the ±1 count at each trim point. At 16 us a count is up to 3.1 mV, so the 16 us row has less margin at ss_cold than at 64 us.
