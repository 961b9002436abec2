# Mains test in transient

Typed out by tools/mains_record.py from `make mains` on commit 898ea10, 2026-12-25, at ss_cold. Schematic blocks with the extracted Gm1. The generator (10 V rms at 50 Hz through 200 pF to the floating body) runs for 300 ms from the operating point at -50 mV of split offset, with 51 kOhm and 47 nF in the inp lead and in the bias electrode. The figures are read over the last 10 periods, with a 50 Hz sine, an offset and a linear drift fitted to each trace.

| figure | value | unit |
|---|---|---|
| output referred to the input, 50 Hz component | 199.9 | uV p-p |
| the same with the generator off | 0.1254 | uV p-p |
| body, 50 Hz component | 2.947 | mV p-p |
| body, rms left after the 50 Hz fit | 27.23 | % of the fundamental |
| driver output current, peak | 0.8906 | uA |
| driver output current, rms left after the 50 Hz fit | 0.02498 | % of the fundamental |
| vcm, lowest | 0.5602 | V |
| vcm, highest | 0.6339 | V |
| drive_p, lowest | 0.6127 | V |
| drive_p, highest | 0.8379 | V |
| drive_n, lowest | 0.599 | V |
| drive_n, highest | 0.8271 | V |

The input-referred figure is within the limit of 1000 uV p-p.
