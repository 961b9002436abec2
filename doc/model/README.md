# Model records

Typed out by tools/model_records.py from `make model-records` on commit ddac7ad, 2026-12-25. The model takes its parameters from block decks at each corner (schematic blocks with the extracted Gm1), and the transistor figures come from the AC and THD decks of the whole preamplifier in the same runs. The recovery times assume vf at 0 V at power-up, and out back within vref ± 0.1 V.

| corner | gain (dB) | f_low (Hz) | f_high (Hz) | f_high error (%) | noise (uVrms) | step +50 / -50 mV (ms) | power-up (ms) | THD at 2 mVpp, model / transistors (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 41.89 | 0.4008 | 10488 | 1.31 | 2.81 | 170.5 / 178.5 | 196.3 | 0.240 / 0.289 |
| ss_cold | 42.41 | 0.3572 | 8625 | 1.15 | 2.81 | 260.1 / 258.1 | 275.3 | 0.319 / 0.814 |
| ss_hot | 41.53 | 0.2970 | 8494 | 1.46 | 3.13 | 375.3 / 221.6 | 235.0 | 0.241 / 0.541 |
| ff_hot | 40.99 | 0.4305 | 12601 | 1.45 | 3.05 | 116.3 / 124.7 | 140.1 | 0.189 / 0.227 |

Offsets past the loop's range:

- ff_hot: the gain record leaves out -60 mV (vf at 1.200 V), -55 mV (vf at 1.200 V), where Gm1's output current could not be nulled with vf between 0.10 V and vdd - 0.06 V, the range of the Gmf block's Miller stage

The curves are in thd.csv, gain_offset.csv, noise_psd.csv and recovery.csv, and the parameters of each corner in parameters.csv.
