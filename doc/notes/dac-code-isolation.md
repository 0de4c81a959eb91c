# gd_dac: one half's code step seen on the other half's preload

Seen: with the limit code split, the compensation capacitors XDN (on xb) and XDP (on yb)
still had the widths fitted with both halves switching together on the schematic, 0.28
times their group's width. On the drawn cell with the split codes (commit b3e319a,
extracted), blk_dac_iso read the peak deviations below, within the 2 % of
dac_code_isolation, and blk_dac showed PRE_SRC taking up to 747 ns to settle to 0.5 % on its
own LIM_SRC steps.

Cause: a LIM_SNK step switches up to 56 PMOS sub-units on yb, and the NMOS reference of
PRE_SRC is fed from yb, so any charge left on yb reaches PRE_SRC. A sweep in which XDP's
width was scaled in a copy of the extracted netlist showed how closely it must be held: at
0.5 or 1.5 times its width PRE_SRC moved by 5 to 5.6 %, and each 2 % of width moves it by
about 0.2 %. XDN had been fitted against the sum of both halves' charge on xb, so with
LIM_SNK held it was about 6 % too small.

Fix: each half was refitted with the other half's code held, at typical, slow_cold and
fast_hot, by scaling the capacitors in the extracted netlist and then drawing the chosen
size. XDN went from 0.28 to 0.297 times its group's width (21.85, 43.7 and 87.4 um), the
width at which the slowest of PRE_SRC's settling times on LIM_SRC 0 -> 7, 7 -> 0 and 3 -> 4
over the three corners is shortest: 747, 625, 462, 336 and 442 ns at 1.00, 1.02, 1.04, 1.06
and 1.08 times the old width. XDP stays at 0.28 times (23.3, 46.6 and 93.2 um). The largest
deviation of PRE_SRC later than 200 ns after a LIM_SNK edge was 0.44, 0.33, 0.29, 0.31 and
0.53 % at the worst corner, at 0.96, 0.98, 0.99, 1.00 and 1.02 times that width, and 0.99
times gains 0.02 % of it but slows PRE_SNK's own settling by 7 to 11 %. The refit is
commit ecf9891.

| extracted, blk_dac_iso and blk_dac | typical | slow_cold | fast_hot |
|---|---|---|---|
| src_dev_pct, schematic-era fit (b3e319a) | +0.870 % | +1.248 % | +1.132 % |
| src_dev_pct, refit (ecf9891) | +0.879 % | +1.258 % | +1.127 % |
| snk_dev_pct, schematic-era fit | -1.763 % | -1.878 % | +1.530 % |
| snk_dev_pct, refit | -1.694 % | -1.829 % | +1.195 % |
| PRE_SRC settling, LIM_SRC 0 -> 7, 7 -> 0, 3 -> 4, schematic-era fit | 355, 607, 192 ns | 328, 537, 188 ns | 478, 747, 159 ns |
| the same, refit | 242, 108, 343 ns | 254, 96, 322 ns | 54, 173, 342 ns |

The settling of the schematic-era fit was run with the blk_dac deck of ecf9891 on the
extracted netlist of b3e319a.

Not fixed by the compensation: the peak deviation is a spike within about 50 ns of each
edge, nearly the same before and after. When a group's switches close, its drains join psc
and move it, and the gate capacitance of the PRE_SNK cascode (32 devices) carries that
step onto ya, by +0.3 V and -0.2 V. The feed's cascode XMPFC has its gate on ya, so xa and
xb move with it. Ya then recovers through XRP over microseconds and pulls yb on its way,
which leaves PRE_SRC a slow residue of about 0.25 % of either sign that no width of XDP
removes. Both stay within the row's 2 %, so the reference's feed was left as it is.
