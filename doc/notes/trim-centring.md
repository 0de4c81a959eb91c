# Trimmed limit sat low, untrimmed limit sat high

Seen: in the CI run of commit 429e70c (runs/signoff-table.md, schematic) every trimmed
source error was negative, -1.1 to -3.3 % over the corners and -1.1 to -3.6 % over the 12
mismatch seeds, while the untrimmed limit read +8.2 % (source) and +8.7 % (sink) at typical
(`signoff sim signoff/guepard.toml trim --corner typical --samples 0`, 2026-12-22, code 8).

Cause: the SAR keeps a bit while FLAG_SRC is high, so it returns the floor code, 0 to 1 step
below the flag's trip. The flag threshold in `gd_cmp` was the steady pull (12 uA) plus G
times half a trim step, 17 uA, which placed the trip half a step above the target where it
must sit half a step below it. The untrimmed limit was not centred either. The DAC's trim
units are 1/32 of the 2 uA bias, and the limit loop's finite G adds about 1 % on top of the
preload.

Fix: the flag threshold is 7 uA (W 7u in XMFTS, 14u in XMFTK), the steady pull less G times
half a step. The DAC's bias diode and its two NMOS floors went from 32 to 34 units, which
lowers the trim unit by 6 % (35 units gave -2.5 % untrimmed, 34 gave +1.8 %). The
comparator's diode mirrors later went from L 1u to 2u, which moved the source trip 0.3 uA
closer to the preload (doc/notes/cmp-mirror-clm.md).

| run | typical: code, source / sink after trim | typical: untrimmed source / sink | 12 seeds, source after trim | 12 seeds, sink after trim |
|---|---|---|---|---|
| before (CI run of 429e70c) | 8, -1.96 / -1.49 % | +8.21 / +8.65 % | -3.58 to -1.09 % | -5.69 to +3.69 % |
| after | 14, -1.46 / -1.17 % | +2.12 / +2.36 % | -2.44 to +1.71 % | -4.91 to +5.14 % |

After: `signoff sim signoff/guepard.toml trim --corner typical --samples 12 -j 4`,
2026-12-22, schematic (12 seeds each at -40 and 125 C, trimmed at 27 C on the same seed).
The source mean over the seeds is +1.01 % at -40 C and -1.50 % at 125 C (sigma 0.8 %), so
the residue is now the temperature drift, not the trim. The codes spread from 9 to 17 of 0
to 31. The sink's spread (sigma 2.4 to 2.7 %) is its replica's mismatch against the
source's, which the shared trim cannot remove; one seed reads +5.14 % at -40 C, outside the
5 % stretch and inside the 10 % row.
