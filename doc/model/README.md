# Model records

Typed out by tools/model_records.py from `make model-records` on commit 0d976d4, 2026-12-24. The model takes its parameters from block decks at each corner (schematic blocks with the extracted Gm1), and the transistor figures come from the AC and THD decks of the whole preamplifier in the same runs. The recovery times assume vf at 0 V at power-up, and out back within vref ± 0.1 V.

| corner | gain (dB) | f_low (Hz) | f_high (Hz) | f_high error (%) | noise (uVrms) | step +50 / -50 mV (ms) | power-up (ms) | THD at 2 mVpp, model / transistors (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 41.99 | 0.3278 | 10445 | 1.10 | 2.80 | 4.7 / 9.7 | 32.3 | 0.245 / 0.255 |
| ss_cold | 41.91 | 0.2458 | 8581 | 1.03 | 2.78 | 71.3 / 11.8 | 36.0 | 0.296 / 0.272 |
| ss_hot | 41.26 | 0.2178 | 8415 | 1.22 | 3.18 | 287.8 / 9.6 | 28.4 | 0.237 / 0.450 |
| ff_hot | 41.87 | 0.4323 | 12350 | 0.96 | 3.13 | 3.9 / 7.0 | 25.4 | 0.221 / 0.356 |

The curves are in thd.csv, gain_offset.csv, noise_psd.csv and recovery.csv, and the parameters of each corner in parameters.csv.
