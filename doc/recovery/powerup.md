# Power-up

Typed out by tools/recovery.py from `make powerup` on commit 9f563f9, 2026-12-24. Schematic blocks with the extracted Gm1, the step limit of benches/pace.inc, records of 600 ms. The figure is the time until out is back within vref ± 0.1 V for the rest of the record, against 0.5 s.

| corner | 10 us supply ramp | 10 ms supply ramp |
|---|---|---|
| tt | 9.7 ms | 16.6 ms |
| ss_cold | 7.2 ms | 15.2 ms |
| ss_hot | 8.2 ms | 15.3 ms |
| ff_hot | 10.5 ms | 16.2 ms |

Longest: 16.6 ms.
