# Step recovery

Typed out by tools/recovery.py from `make step` on commit a1e52a5, 2026-12-24. Schematic blocks with the extracted Gm1, the 5 us step limit of benches/pace.inc for the first 60 ms, records of 600 ms. The figure is the time until out is back within vref ± 0.1 V for the rest of the record, against 0.5 s.

| corner | +50 mV on one electrode | -50 mV on one electrode |
|---|---|---|
| tt | 4.2 ms | 11.0 ms |
| ss_cold | 4.7 ms | 13.5 ms |
| ss_hot | not run | not run |
| ff_hot | 3.5 ms | 8.1 ms |

Longest: unknown, a run gave no figure.

Runs that gave no figure:

- ss_hot: the command of bench step exited with 1: error: ngspice failed on point_zero.sp, see point_zero.log; see build/recovery/step_ss_hot/spec/step/ss_hot/command.log
