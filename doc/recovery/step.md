# Step recovery

Typed out by tools/recovery.py from `make step` on commit 9f563f9, 2026-12-24. Schematic blocks with the extracted Gm1, the step limit of benches/pace.inc, records of 600 ms. The figure is the time until out is back within vref ± 0.1 V for the rest of the record, against 0.5 s.

| corner | +50 mV on one electrode | -50 mV on one electrode |
|---|---|---|
| tt | 4.2 ms | 11.0 ms |
| ss_cold | 4.7 ms | 13.5 ms |
| ss_hot | 28.3 ms | 11.7 ms |
| ff_hot | 3.5 ms | 8.1 ms |

Longest: 28.3 ms.
