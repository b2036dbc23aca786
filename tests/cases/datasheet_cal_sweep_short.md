# Calibration sweep (datasheet generator test)

run: make cal-sweep of 2026-12-23 10:00 UTC, model

```
sweep_draws = 1000
sweep_yield_pct = 99.5
sweep_residual_sigma_mv = 0.21
sweep_residual_max_mv = 0.74
sweep_offset_sigma_mv = 2.6
```
