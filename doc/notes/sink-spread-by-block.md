# Where the sink limit's spread after trim comes from

The sink limit after trim is the IP's largest error over mismatch. One trim of the DAC's
unit current serves both halves and is searched on the source half's flag, so it removes
the source chain's error (to within half a step) and leaves the sink with the difference of
the two chains: sink sense mirror against source sense mirror, PRE_SNK against PRE_SRC, and
the comparator's sink half against its source half.

## Runs

Each run was `signoff sim CONFIG trim --corner typical --schematic --samples 12 --at
temp=27 -j 1`, the trim bench on the 12 fixed seeds of the mismatch rows, every cell from its
schematic (the DAC split into its two codes), measured at 27 C, so that the spread is the
seeds' alone. The untrimmed limits (`src_pre_pct`, `snk_pre_pct`, LIM 3, TRIM 16) are DC
sweeps and independent of the search, so the split uses their difference. One run used the
cells as drawn. In each of four more, one block's MOS devices were scaled by 4 in w and l
together in a scratch copy of the cells (the configuration pointing at it). The kit draws
every device's mismatch in a fixed order and divides it by sqrt(w l), so a scaled block
keeps a quarter of its own draws and every other device keeps its own. The per-seed change
of the sink-minus-source difference is then that block's share, divided by sqrt(1 - 1/16).

| block scaled | sd of the per-seed change | share of the difference (1 sigma) | mean shift |
|---|---|---|---|
| gd_sense_src | 1.45 % | 1.50 % | -23.6 % |
| gd_sense_snk | 0.95 % | 0.98 % | +5.6 % |
| gd_dac | 0.60 % | 0.62 % | -0.3 % |
| gd_cmp | 0.42 % | 0.43 % | +0.1 % |
| the four together (root sum of squares) | | 1.94 % | |

With the cells as drawn the sink-minus-source difference has a sigma of 1.98 % over the 12
seeds, which the four shares account for. After the trim the sink read -4.33 to +4.32 %
(sigma 2.62 %) and the source -1.54 to +0.97 % (sigma 0.87 %). The scaled sense cells also
moved the sense ratio itself (the longer devices change its channel-length modulation), by
-23.6 % for the source, so that the trim ran out of range there. The untrimmed DC sweeps
are still valid, but the share read from a block whose operating point moved that much is
an estimate.

## What would close it

The two sense mirrors carry 2.5 of the 3.8 %^2 of variance, the replicas against their
slice pairs. A sink balance trim, a few bits on PRE_SNK alone searched on FLAG_SNK with the
tester sourcing 20 mA, would remove the whole difference and leave the sink at the source's
spread (0.9 % sigma here) plus its own half step. It costs a second search of about 80 us,
five more shifters and a few DAC units. A resize of the replicas alone cannot keep their
length at the slices' rated length and gain area, so quartering their mismatch means four
times their width, and with it four times the sensed current and the DAC's and the
comparator's currents, for a sigma of about 1.2 % instead of 2.0 % (the mirrors' shares
halved, the others kept). Neither is built: the rows limit_sink_mismatch (10 %) and its stretch (5 %) are met
with the shared trim.
