# Model read high at the low codes

Seen: judged against transistor sweeps of the same run at LIM 0, 3 and 7 (TRIM 16) and at
TRIM 0 and 31 (LIM 3), the model of commit 7cb0314 read 3.0 to 5.7 % high at LIM 0 and
0.3 to 0.6 % high at LIM 7. Its single agreement point, LIM 3 at TRIM 16, read 0.7 to 1.2 %
high, so the excess looked proportional there and grew in relative terms toward the low
codes.

Cause: the model lacked a fixed part of the limit, which comes from the output stage and
not from the comparator. The off side of the class-AB stage still conducts in limit. With
the source limit holding, the slices' NMOS carry 0.14 to 0.21 mA, and the sensed PMOS
carries the load plus that current. The model took the load current as the sensed current,
so its limit read one off-side current too high (0.17 mA at typical, 3.4 % of the LIM 0
limit). A smaller part came from the pull that holds the gain node in limit. In the
transistors it is 8.2 to 8.7 uA at the three corners, while the model's pull settled at its
own input drive, 8.2 to 9.4 uA, so its steady excess over the trip (pull over G) was off by
up to 0.1 uA of sensed current (0.4 % at LIM 0, fast_hot).

The comparator itself is a fixed-offset device. From the block runs at the LIM 0 and LIM 7
preloads its trip at zero pull is the preload less 0.07 to 0.25 uA, with a proportional
part below 0.001 %. The former fit at one preload of 100 uA had turned that offset into
-0.22 % (source) and -0.09 % (sink) of every preload. Fitting the comparator from two
preloads alone (no change to the stage) still left the source at LIM 0 at +3.66 %
(typical), +2.45 % (slow_cold) and +4.94 % (fast_hot).

Fix: a block run (bench deck model_stage) holds the amplifier in limit by a swept drive on
one gain node, with the follower 0.25 V away and OUT 20 mV off VDD/2 (20 mA across 1 Ohm),
and reads the pull and the off side's current where the output carries 20 mA. The model
adds the off side's current to the sensed side (I_OFF_SRC, I_OFF_SNK) and scales its pull
on the single gain node by its own drive at that run's 0.23 V of input over the measured
holding pull (V_HOLD, I_HOLD_SRC, I_HOLD_SNK), so that its steady pull equals the
transistors' at 20 mA and follows its input at the other codes. The comparator's
trip is (1 + TRIP_SCALE) times the preload plus TRIP_FIXED, both fitted from the block
runs at two preloads (the DAC's own unit times 1 and 8) and two pulls (7 and 12 uA).

Block figures of the after runs (schematic):

| corner | off side, source / sink limit (uA) | holding pull, source / sink (uA) | trip at zero pull less preload, source / sink (uA) | G, source / sink |
|---|---|---|---|---|
| typical | 174.5 / 144.6 | 8.67 / 8.67 | -0.221 / -0.090 | 10.59 / 10.08 |
| slow_cold | 139.4 / 138.4 | 8.73 / 8.74 | -0.193 / -0.118 | 10.40 / 9.98 |
| fast_hot | 211.6 / 158.8 | 8.23 / 8.21 | -0.245 / -0.066 | 10.73 / 10.16 |

The model's error against the transistors at each code point (%), before and after:

| side | LIM | TRIM | typical before | typical after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|---|---|
| src | 0 | 16 | +4.31 | +0.12 | +3.02 | -0.08 | +5.66 | +0.31 |
| src | 3 | 16 | +0.91 | +0.03 | +0.67 | +0.03 | +1.22 | +0.10 |
| src | 7 | 16 | +0.41 | +0.09 | +0.32 | +0.10 | +0.64 | +0.21 |
| src | 3 | 0 | +1.14 | +0.06 | +0.84 | +0.05 | +1.48 | +0.09 |
| src | 3 | 31 | +0.77 | +0.04 | +0.57 | +0.04 | +1.09 | +0.15 |
| snk | 0 | 16 | +3.32 | +0.13 | +3.25 | +0.39 | +3.69 | -0.04 |
| snk | 3 | 16 | +0.82 | +0.09 | +0.73 | +0.10 | +0.98 | +0.10 |
| snk | 7 | 16 | +0.42 | +0.11 | +0.32 | +0.06 | +0.59 | +0.19 |
| snk | 3 | 0 | +0.99 | +0.11 | +0.90 | +0.13 | +1.16 | +0.10 |
| snk | 3 | 31 | +0.71 | +0.09 | +0.62 | +0.08 | +0.87 | +0.12 |

Runs: after, `signoff sim signoff/guepard.toml model --corner CORNER --schematic` on commit
2f2e8d1 at each corner, whose worst (`ilim_err_pct`) is +0.130 % (typical), +0.394 %
(slow_cold) and +0.310 % (fast_hot). Before, the same command on commit 7cb0314 gave the
model's parameters at each corner, and the model of that commit was run with them through
the ten-point model bench of 2f2e8d1 against the transistor sweeps of the after runs (the
same decks at the same corner, so the same currents). Every run simulates the schematic:
the drawn gd_dac does not yet have the split LIM_SRC and LIM_SNK ports, so its extracted
view cannot be used. The remaining error is largest at LIM 0, where the off side's current
is 4 uA above its value at 20 mA (179 against 175 uA at typical), which the model takes at
20 mA at every code.

The model bench took 157.4 s (typical), 159.9 s (slow_cold) and 91.9 s (fast_hot) of CPU
on these runs (`/usr/bin/time`, one ngspice thread, its decks one after another, typical
and slow_cold side by side on a machine shared with other work). The same bench on commit
befd6fd, which differs only in V_HOLD, took 115.8, 130.4 and 79.7 s on a quieter machine,
so the figure moves by about a third with the load. Its parts at typical: ten transistor
sweeps of 4 to 10 s each, 11 to 17 s of Icarus and about 35 s of block runs. A trial at
slow_cold with the drawn sense cells and comparator extracted and gd_dac from its schematic
took 158.2 s; there the slew transient ran twice as long as on the schematic while the DC
sweeps grew by a few percent.

The off side's current depends on how the stage is driven. As a follower sourcing 20 mA
with no pull, the tester's condition in test mode, the slices' NMOS carry 0.35 mA at typical
(a probe of the whole circuit with ammeters in one slice), twice the limit's value. The
model uses the limit's value throughout, so in test mode its flag sees about 0.9 % less
sensed current than the transistors' at the tester's 20 mA. The flag threshold of gd_cmp
(7 uA) was set as the steady pull less G times half a trim step with the steady pull taken
as 12 uA; the holding pull measured here is 8.2 to 8.7 uA.
