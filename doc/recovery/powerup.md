# Power-up

Typed out by tools/recovery.py from `make powerup` on commit e4760d9, 2026-12-24. Schematic blocks with the extracted Gm1, the 5 us step limit of benches/pace.inc for the first 60 ms, records of 600 ms. The figure is the time until out is back within vref ± 0.1 V for the rest of the record, against 0.5 s.

| corner | 10 us supply ramp | 10 ms supply ramp |
|---|---|---|
| tt | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_tt/spec/powerup/tt/run.log | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_tt/spec/powerup/tt/run.log |
| ss_cold | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_ss_cold/spec/powerup/ss_cold/run.log | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_ss_cold/spec/powerup/ss_cold/run.log |
| ss_hot | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_ss_hot/spec/powerup/ss_hot/run.log | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_ss_hot/spec/powerup/ss_hot/run.log |
| ff_hot | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_ff_hot/spec/powerup/ff_hot/run.log | not run: ngspice: Error: &powerup_fast_s: no such variable.; see build/recovery/powerup_ff_hot/spec/powerup/ff_hot/run.log |

Longest: unknown, a run gave no figure.
