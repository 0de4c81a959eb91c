# Input offset sigma: the folding sinks dominated

Seen: `signoff sim signoff/guepard.toml offset --corner typical -j 2` read a sigma of
6.355 mV over the 30 fixed seeds (samples from -15.9 to +11.5 mV), against the stretch row's
3 mV. gd_input and the rest of the amplifier were schematic and the four drawn cells were
extracted, as in every bench.

Cause: the degenerated input pair has a transconductance of about 40 uS, so every 0.1 uA of
current mismatch in the cell's current sources reads as 2.5 mV at the input. The folding
sinks (XM9, XM10: w 14u l 2u, 13.75 uA, gm/Id 8.5) had sigma(Vt) 1.3 mV from the kit's
7 mV.um, which is 1.1 % or 0.155 uA each, about 3.9 mV of offset each. The summing mirror
(XM5, XM6: w 16u l 2u, 7.2 uA, gm/Id 7.2) came to 0.57 % or 0.041 uA, about 1 mV each. The
input pair itself adds only its 0.5 mV sigma(Vt) per device.

Runs confirmed this. Each run used a copy of the offset deck in which one group of gd_input's
devices was scaled in w and l together (by 10, or by 5 for the pair and 4 for the cascodes),
with the same 30 seeds. The kit draws every device's mismatch in a fixed order and divides
it by sqrt(w l), so scaling a group shrinks its own draws and keeps every other device's.
The per-seed difference to the unscaled run is then that group's share of the offset. The
kit's `mm_ok=0` cannot be used for this, because it skips the draw and shifts the draws of
every later device (tried on a three-device deck). The first cascode run at a scale of 10
stopped with "timestep too small" on 24 seeds and was discarded.

| group made large | sigma, mV | share of the offset, mV |
|---|---|---|
| none | 6.355 | |
| folding sinks XM9, XM10 | 2.392 | 5.44 |
| summing mirror XM5, XM6 | 6.238 | 1.39 |
| tails XMT1, XMT2 | 6.463 | 1.05 |
| input pair XM1, XM2 | 6.400 | 0.76 |
| cascodes XM7, XM8, XM11, XM12 | 6.386 | 0.15 |
| every device of gd_input | 0.776 | 5.60 |

What is left with every device of gd_input made large (0.78 mV) comes from the other blocks.

Fix: the sinks and the mirror were lengthened at their width-to-length ratio, so their
saturation voltages barely moved, and their cascodes were widened to give back the headroom
that the long devices' lower Vt takes. The sinks' w is 47u rather than 56u, because at the
same w/l and gate voltage the l 8u device carries 19 % more current than the l 2u reference.

| device | before | after | sigma(dI/I) |
|---|---|---|---|
| XM9, XM10 (folding sinks) | w 14u l 2u | w 47u l 8u | 1.1 % to 0.28 % |
| XM5, XM6 (summing mirror) | w 16u l 2u | w 32u l 4u | 0.57 % to 0.28 % |
| XM11, XM12 (NMOS cascodes) | w 10u l 1u | w 14u l 1u | |
| XM7, XM8 (PMOS cascodes) | w 16u l 1u | w 24u l 1u | |

The same offset command then read a sigma of 2.202 mV (samples from -4.4 to +4.2 mV), which
meets the stretch row. The scratch copy with these sizes gave 2.202 mV as well.

The saturation margins (Vds less the model's saturation voltage, nominal devices, follower at
VDD/2) are in mV below. The least margin in the cell was 53 mV (the mirror) and is now
58 mV (XM11 at fast_hot). The sink currents moved by at most 2.2 % (13.75 to 13.81 uA at
typical, 13.48 to 13.18 uA at slow_cold, 14.06 to 14.37 uA at fast_hot), and the summing
branches, which carry the sink current less the pair's, by at most 4.2 %. At slow_cold the
sinks now exceed the two tails' 12.9 uA by 0.28 uA instead of 0.58 uA, so no branch starves
at full slew.

| device | typical | slow_cold | fast_hot |
|---|---|---|---|
| XM9, XM10 | 76 to 79 | 67 to 71 | 90 to 93 |
| XM11 | 271 to 262 | 398 to 394 | 72 to 58 |
| XM12 | 315 to 307 | 441 to 436 | 122 to 110 |
| XM5, XM6 | 54 to 77 | 54 to 79 | 53 to 75 |
| XM8 | 334 to 323 | 501 to 494 | 94 to 78 |

The tails and the input pair are unchanged, and so is the common-mode range. A follower at
slow_cold with INP ramped slowly from VDD/2 read -2.64 mV before and -2.61 mV after at
INP = 1.9 V, which is the ramp's tracking error and equal to the error at 1.8 V. At INP = 0 V
the error was 34.4 mV before and 34.2 mV after.

Rows run with `signoff sim signoff/guepard.toml BENCH --corner CORNER -j 2` before and after
the change:

| row | corner | before | after |
|---|---|---|---|
| offset_sigma | typical | 6.355 mV | 2.202 mV |
| phase_margin, worst of four loads | typical | 76.80 deg | 75.61 deg |
| phase_margin, worst of four loads | slow_cold | 78.88 deg | 78.10 deg |
| phase_margin, worst of four loads | fast_hot | 73.79 deg | 72.15 deg |
| dc_gain | typical | 85.70 dB | 95.05 dB |
| quiescent | typical | 0.8722 mA | 0.8681 mA |
| function_typical, function | typical | 0.085 mV | 0.049 mV |
| swing_source, swing_sink | slow_cold | 178.2, 100.2 mV | 178.1, 100.1 mV |
| startup | slow_cold | 15.35 us | 15.36 us |

The worst phase margin is always 1 nF without the 1 kOhm, and the crossing moved from 425 to
431 kHz at typical. The gain rises because the long sinks have a higher output resistance.
The trim, step, sense and lloop benches were not rerun for this change. The change is kept.
