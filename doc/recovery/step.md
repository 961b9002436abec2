# Step recovery

Typed out by tools/recovery.py from `make step` on commit e4760d9, 2026-12-24. Schematic blocks with the extracted Gm1, the 5 us step limit of benches/pace.inc for the first 60 ms, records of 600 ms. The figure is the time until out is back within vref ± 0.1 V for the rest of the record, against 0.5 s.

| corner | +50 mV on one electrode | -50 mV on one electrode |
|---|---|---|
| tt | not run: the command of bench step exited with 1: error: point zero did not print step_up_s; see build/recovery/step_tt/spec/step/tt/command.log | not run: the command of bench step exited with 1: error: point zero did not print step_up_s; see build/recovery/step_tt/spec/step/tt/command.log |
| ss_cold | not run: the command of bench step exited with 1: error: point zero did not print step_up_s; see build/recovery/step_ss_cold/spec/step/ss_cold/command.log | not run: the command of bench step exited with 1: error: point zero did not print step_up_s; see build/recovery/step_ss_cold/spec/step/ss_cold/command.log |
| ss_hot | not run: the command of bench step exited with 1: error: ngspice failed on point_zero.sp, see point_zero.log; see build/recovery/step_ss_hot/spec/step/ss_hot/command.log | not run: the command of bench step exited with 1: error: ngspice failed on point_zero.sp, see point_zero.log; see build/recovery/step_ss_hot/spec/step/ss_hot/command.log |
| ff_hot | not run: the command of bench step exited with 1: error: ngspice failed on point_zero.sp, see point_zero.log; see build/recovery/step_ff_hot/spec/step/ff_hot/command.log | not run: the command of bench step exited with 1: error: ngspice failed on point_zero.sp, see point_zero.log; see build/recovery/step_ff_hot/spec/step/ff_hot/command.log |

Longest: unknown, a run gave no figure.
