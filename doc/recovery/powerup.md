# Power-up

Typed out by tools/recovery.py from `make powerup` on commit a1e52a5, 2026-12-24. Schematic blocks with the extracted Gm1, the 5 us step limit of benches/pace.inc for the first 60 ms, records of 600 ms. The figure is the time until out is back within vref ± 0.1 V for the rest of the record, against 0.5 s.

| corner | 10 us supply ramp | 10 ms supply ramp |
|---|---|---|
| tt | not run | not run |
| ss_cold | not run | not run |
| ss_hot | not run | not run |
| ff_hot | not run | not run |

Longest: unknown, a run gave no figure.

Runs that gave no figure:

- tt: could not convert string to float: '0.0097231..0.0097231'
- ss_cold: could not convert string to float: '0.0072274..0.0072274'
- ss_hot: could not convert string to float: '0.0081714..0.0081714'
- ff_hot: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0161733, timestep = 2.5e-16: trouble with node "vref", tran simulation(s) aborted and 1 more; see build/recovery/powerup_ff_hot/spec/powerup/ff_hot/run.log
