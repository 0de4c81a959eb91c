# Sink entry from the collapsed PRE_SNK at 125 C

Seen: the step bench's case 3, the sink stepped at 1.45, 1.5 and 1.6 x its DC limit into
1 nF, missed `overload_settle_sink_hot` on the extracted core of commit 124c96c: 2.100 and
2.084 us at tt, 3.0 and 3.6 V, 125 C, and 2.170 and 2.155 us at ss, 3.0 and 3.6 V, 125 C
(`signoff sim signoff/guepard.toml step --corner typical --at case=3 --at vdd=3.0,3.6 --at
temp=125`, and slow_cold). At fast_hot it read 1.835 us. The cases at 1.3 and 1.5 x of the
default case, run only at the three corners, had not shown it.

Cause: while the sink half is idle XK sits at VDD and PRE_SNK has collapsed, with XMPC in
triode and psc, the PMOS units' drain, at VDD. On entry the DAC serves the rising sense
current in triode, so psc slews down with XK as the current ramps. At tt, 3.6 V, 125 C and
1.5 x (a scratch copy of the run with more nodes saved) psc fell from 3.583 V to 2.985 V in
2 us, and the units' gate-drain capacitance took yb from 2.595 V to 2.553 V. With 42 mV
more on a unit overdrive of about 0.3 V the preload read about 25 % high, so the current
peaked at 24.6 mA (final 20.4 mA) before the pull turned it, and re-entered the band late.

| attempt | change | result |
|---|---|---|
| 1 | a follower from ya (XMPC's gate, 52.8 um) holds psc while the sink is idle, cut by the sink's idle signal hk in its drain | case 3 settled in 0.99 us (tt, 3.0 V, 125 C), 1.16 us (ss, 3.6 V, 125 C) and 0.84 us (fast_hot), peaks 21.0 to 21.8 mA; but with the source in limit the idle sink DAC stayed in compliance and a LIM_SNK step moved the source current +4.69 % (typical) and +5.57 % (fast_hot) against the 5 % of `code_change_undisturbed`; at 422 um, +3.09 % and +6.13 % |
| 2 | as 1, also cut while the source is in limit (an NMOS on hs in the drain) | case 1 +1.95 % typical, +2.04 % fast_hot: the follower's channel, still on psc, coupled psc's code steps into ya |
| 3 | both cuts as PMOS switches on psc's side, hk and LIMS (the complement of hs, a new inverter in gd_cmp), the follower at 105.6 um | case 3 as in 1, case 1 +1.89 % typical; but a sink load ramped through the limit held hk at mid-rail: the follower took a fifth of the preload at psc's level in limit, so XK sat near the diode's threshold, and the sink read 0.42 % (tt, 3.3 V, 27 C) to 1.39 % (ss, 3.6 V, 125 C) short of its load from 9 % below the limit (35 % at LIM_SNK 0) |
| 4 | the follower's gate at ym, 0.22 V above ya (the middle of the 67 kOhm), 211 um | at 0.9 x the limit the sink current matched the unclamped circuit within 0.002 % at tt, 3.3 V, 27 C and ss, 3.6 V, 125 C, but at ff, 3.6 V, 125 C it read 1.25 % short (18.685 against 18.922 mA), hk at 0.55 V |
| 5 (kept) | as 4, the sink's cut from NEARK, a whole copy of XMP1 against 0.5 uA | see below |

Attempts 1 and 2 ran on scratch copies of the signoff runs, the extracted core with the
clamp added as schematic devices; attempts 3 to 5 on the extracted core with gd_dac and
gd_cmp redrawn (DRC and LVS pass in `signoff run signoff/core.toml --only drc,lvs`). The
ramps of attempts 3 to 5 held the sink at 0.9 x (or 0.6 x) the limit, ramped it to 1.05 x
over 30 us and back (scratch decks on the signoff runs' netlists), each against the same
netlist with the follower removed. On attempt 5 the sink current matched that netlist
within 0.002 % at every point of the ramp at ff, 3.6 V, 125 C, LIM_SNK 3 and 0 (NEARK sits
part way, XMP1 near 0.5 uA, short of the 2 uA floor at which the pull can act), and as in
attempt 4 at the other two points.


| figure (attempt 5, extracted core, CI run of commit 95e692c) | typical | slow_cold | fast_hot |
|---|---|---|---|
| overload_settle_sink_hot, 125 C, 3.0 / 3.6 V (tt transistors at typical, ss at slow_cold) | 0.994 / 0.989 us | 1.167 / 1.161 us | |
| overload_settle, default case | 1.052 us | 1.490 us | 1.166 us |
| overload_settle_short | 0.709 us | 0.756 us | 0.807 us |
| limit_loop_stability | 0.32 % | 0.21 % | 0.61 % |
| code_change_undisturbed (case 1) | +1.87 % | +1.79 % | +1.94 % |
| code_change_undisturbed_sink (case 2) | -0.18 % | -0.18 % | -0.18 % |
| limit_loop_pm, the worst | 62.8 deg | 60.9 deg | 61.2 deg |
| quiescent | 0.987 mA | | |

Cost: the clamp carries the whole sink preload while both halves are idle, so the
quiescent current at the 20 mA code rose by about 0.1 mA. With the source in limit the
idle sink still collapses, so a step straight from a source overload into a sink overload
starts the sink from the collapsed state (a reading by a reviewer found 1.89 us at ss,
3.6 V, 125 C through 10 Ohm, set by the current's passage from source to sink). Each
source entry or exit connects or cuts the clamp, psc moves about 0.25 V and kicks ya
through XMPC's gate capacitance (about 0.16 V), so the source current in limit drifts for
several microseconds: the ripple of the step bench rose from 0.04 to 0.32 % at typical and
from 0.07 to 0.61 % at fast_hot. The worst case of case 1 moved from the first code step
(-1.84 % at typical) to the second (+1.87 %), and the worst limit-loop margin at slow_cold
from 61.8 to 60.9 degrees. The operating point of the shutdown's off deck
(`benches/tsd_off.sp`) needed more iterations with the clamp.

Under the planted replica of two units, load sweeps of the model bench at typical stopped
where a half enters limit, and the fall-back transient op failed there too. Once the clamp
is cut, pk1 and pk2 sit between off switches with only the 1 TOhm shunt to ground; in one
stopped sweep (sink, LIM 3, k 110.5 to 109.5 in quarter steps) their solved level jumped
between 0.1 and 2.6 V from point to point. A sweep that stops now runs again in half steps,
then in half steps with itl2 500 (`benches/trim.py`), and the model bench's time-out is
15 minutes: under the fault at typical two sweeps ran again and the bench took 450 s alone
(`signoff sim ... model --corner typical` on a patched copy); in the CI run of be6f3e9 it
took 7.6 minutes and read model_untrimmed_source at -49.5 % (-50.2 % at slow_cold). An ideal 50 nA into pk1 and
pk2 held them near 2.7 V and let the LIM 3 sink and LIM 0 source sweeps through in whole
steps, but the LIM 7 sink sweep still stopped at its limit entry, in whole and half steps,
so the bleed is not in the circuit.
