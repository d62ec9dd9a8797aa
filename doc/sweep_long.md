# Whole transistor loop at every corner

`make sweep-long` runs the loop bench with every block on transistors (bench loop_long of
bench/outside.toml) at the typical, slow and fast corners through `signoff sim`, and
bench/sweep_long.py writes this file from the run folders listed below. The figures are
from the schematic. A figure is held against the bound of its row in the limits at every
corner, although the rows themselves hold at typical only.

## Runs

| Run | Bench | Corner | Result |
|---|---|---|---|
| /work/runs/agreement/typ | loop | typical | stopped early or not finished |
| /work/runs/agreement/slow | loop_long | slow | stopped early or not finished |
| /work/runs/agreement/fast |  |  | did not run |

## Figures

| Figure | typical | slow | fast |
|---|---|---|---|
| locked |  |  |  |
| start_error_ps |  |  |  |
| last_error_max_ps |  |  |  |
| settle_ns |  |  |  |
| power_mw |  |  |  |
| step_err_pct |  |  |  |
| step_loop_lock_cycle |  |  |  |
| step_model_lock_cycle |  |  |  |
| lock_band | 36 | 35 |  |
| lock_fine_halves | 69 | 36 |  |
| preset_error_mhz | 0.592 | 0.587 |  |
| cpu_min_per_us_50ns | 63.202 | 54.88 |  |
| cpu_min |  |  |  |
| cpu_min_total |  |  |  |

## Failures

/work/runs/agreement/typ:

- locked not printed: the run stopped early or had not finished

/work/runs/agreement/slow:

- locked not printed: the run stopped early or had not finished

/work/runs/agreement/fast:

- no run: no command.log of a loop bench in the folder
