# Baseline shift after beats

Typed out by tools/recovery.py from `make beats` on commit 7f10322, 2026-12-25. Schematic blocks with the extracted Gm1. At each corner benches/beats.sp runs four times from the operating point at zero offset, each a record of 600 ms with trapezoidal integration and a 100 us step limit: a rest run, and one run each with an 80 ms triangle of 1, 2 and 3 mV peak on the inp electrode from t = 0.

The shift is out of the beat run minus out of the rest run 0.4 s after the beat has ended (t = 480 ms), divided by the midband gain. The expected shift is that of a first-order high-pass with its corner at the lower edge f_low, which the same deck measures as the ac bench does. After the beat it is y(t) = -w * integral of exp(-w (t - tau)) x(tau) dtau, with w = 2 pi f_low and x the differential input that the run recorded, and benches/beats.py integrates it numerically. The shift of the largest beat may exceed the expected one by at most 10%. The rest run's own drift (out at 480 ms minus out at the start) must stay below 10% of the expected shift, or the figure is not trusted.

| corner | f_low | gain | expected | shift | excess | rest drift at out | at the input | share | status |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.399 Hz | 41.91 dB | -99.9 uV | -43.3 uV | -56.6% | +1.53 mV | +12.3 uV | 12.3% | drift too large |
| ss_cold | 0.3566 Hz | 42.43 dB | -100.4 uV | -52.9 uV | -47.3% | -95.11 mV | -719.0 uV | 716.2% | drift too large |
| ss_hot | 0.2961 Hz | 41.56 dB | -98.5 uV | -51.6 uV | -47.6% | -38.14 mV | -318.9 uV | 323.7% | drift too large |
| ff_hot | 0.425 Hz | 41.00 dB | -99.1 uV | -74.5 uV | -24.8% | -77.65 mV | -692.0 uV | 698.6% | drift too large |

Each beat on its own (shift against expected, in uV at the input, and the largest excursion of out from the rest run):

| corner | 1 mV peak | 2 mV peak | 3 mV peak |
|---|---|---|---|
| tt | -26.1 / -33.3 (-21.5%), 120 mV | -36.5 / -66.6 (-45.2%), 243 mV | -43.3 / -99.9 (-56.6%), 326 mV |
| ss_cold | -30.7 / -33.5 (-8.4%), 128 mV | -45.5 / -66.9 (-32.1%), 249 mV | -52.9 / -100.4 (-47.3%), 302 mV |
| ss_hot | -30.7 / -32.8 (-6.5%), 115 mV | -45.4 / -65.7 (-30.9%), 208 mV | -51.6 / -98.5 (-47.6%), 249 mV |
| ff_hot | -41.7 / -33.0 (+26.3%), 107 mV | -64.3 / -66.0 (-2.6%), 217 mV | -74.5 / -99.1 (-24.8%), 322 mV |
