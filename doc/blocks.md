# guepard-drive blocks

Each block is one hand-written subcircuit in `cells/`. This page gives each block's job,
its ports and, where a run measured it, its operating point. The reason for every device's
size stays beside the device in the cell. Operating points marked "iq bench" were read from
the iq bench's operating point at typical on the schematic, before the core was drawn
(commit 7af5fee); the blocks they describe have not changed since.

## Top and partitions

`guepard_drive` (`cells/guepard_drive.sp`) joins two partitions. `gd_amp` holds the bias,
the folded-cascode input, the class-AB control, the Miller compensation and 18 of the 20
output slices. `gd_limit` holds the two sense mirrors (each with the other two slices of its
side), the DAC, the comparator, the level shifters and the power-on detector. The pull
nodes, the sense-loop nodes and the sense-to-comparator joins (ISRC to XS, ISNK to XK) are
ports of the partitions, so that a bench can break the limit loop or a regulated-cascode
loop on the same netlist. The capacitors named CW* in the top are estimated wires between
the blocks, from the floorplan's routing lengths.

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the register pins and flags |
| INP, INN | in | VSS - 0.1 V to 1.9 V at 3.0 V | amplifier inputs |
| OUT | out | rail to rail | buffer output |
| IBIAS | in | | 10 uA sunk from the bench source |
| LIM_SRC2..LIM_SRC0 | in | VDDD | source limit code, 5 to 40 mA in 5 mA steps |
| LIM_SNK2..LIM_SNK0 | in | VDDD | sink limit code, 5 to 40 mA in 5 mA steps |
| TRIM4..TRIM0 | in | VDDD | trim code |
| TEST | in | VDDD | test mode: cuts the pull, keeps the flags |
| FLAG_SRC, FLAG_SNK | out | VDDD | limit flags |
| FLAG_TSD | out | VDDD | thermal shutdown: high while the output stage is held off |

## gd_bias

Turns the 10 uA IBIAS into the bias voltages of the amplifier and the limit chain, and into
the reference currents of the DAC and the power-on detector.

| port | function |
|---|---|
| IBIAS | 10 uA sunk from the bench source |
| VBN, VBP | NMOS sink and PMOS source gates (a W 1u L 2u NMOS, or W 2u L 2u PMOS, carries 1 uA) |
| VCN, VCP | cascode gates, about 0.25 V beyond the sinks' and sources' saturation |
| IDAC | sinks 10 uA from the DAC's reference diode |
| IPOR | sinks 2 uA from the power-on detector |

Operating point (iq bench): VBN 0.80 V, VBP VDD - 0.92 V, VCN 1.07 V, VCP VDD - 1.16 V;
37 uA from VDD and the bench in all.

## gd_input

PMOS input pair with split tails and degeneration between the tail sources, so that the
degeneration drops no DC voltage, folded into cascoded NMOS sinks under a cascoded PMOS
mirror. The output branch ends on GP (top) and GN (bottom) with the class-AB pair of
gd_classab between them; the other branch carries gd_classab's balancing floating source
between FA and FB. Ports: VDD, VSS, INP, INN, GP, GN, FA, FB, VBN, VBP, VCN, VCP.

Operating point (iq bench): tails 2 x 6 uA, folding sinks 2 x 14 uA, summing branches
2 x 7.2 uA; each input device 113 uS, gm1 about 37 uS after degeneration; 40 uA in all.
The sinks (l 8u) and the summing mirror (l 4u) are long because the degenerated pair refers
every 0.1 uA of their mismatch to the input as 2.5 mV; with them the offset sigma over 30
seeds is 2.2 mV, 6.4 mV before (offset bench, schematic with the extracted core, CI run of
commit 3f71c75; `doc/notes/offset-sigma-attempt.md`).

## gd_classab

Monticelli class-AB control. A floating PMOS/NMOS pair between GP and GN, its gates held by
two stacked-diode legs, sets the output slices' quiescent current through the translinear
loops VDD-GP-VABP and VSS-GN-VABN. A second floating pair between FA and FB balances the
summing circuit. Ports: VDD, VSS, GP, GN, FA, FB, VBN, VBP.

Operating point (iq bench): legs 2 x 2.5 uA; each floating pair carries the 7.2 uA of its
summing branch (3.3 uA PMOS, 3.9 uA NMOS); output slices 34 uA each, 690 uA in all 20.

## gd_miller and gd_slice

gd_miller places a 7 pF MIM capacitor from each gain node to OUT (ports GP, GN, OUT). It has
no series nulling resistor, because the output pole is kept above the GBW by gm_out and a
nulling resistor above 150 Ohm would flatten the limit loop's gain at high frequency.

gd_slice is one of the 20 identical output slices (18 here; two PMOS are in gd_sense_src
and two NMOS in gd_sense_snk), with ports VDD, VSS, GP, GN and OUT. Each slice carries
34 uA at quiescent (iq bench) and up to 2 mA at the 40 mA code.

## gd_sense_src and gd_sense_snk

Two of the 20 slices' PMOS (gd_sense_src) or NMOS (gd_sense_snk) drive OUT. A replica of
1/20 of that pair, one finger of the same unit on the same gate, carries 1/200 of the output
current. A regulated cascode holds the replica's drain RDS at V(OUT), so that the replica
sees the slices' Vds, and the replica's current leaves through the cascode's drain. A 1 uA
standing bias keeps the cascode alive at the class-AB minimum and is cancelled at the
output.

| port | gd_sense_src | gd_sense_snk |
|---|---|---|
| gate | GP | GN |
| sensed current | ISRC, sourced into the comparison node XS (about 0.8 V in limit) | ISNK, sunk from XK (about VDD - 0.9 V in limit) |
| RDS, BIN | replica drain and booster input, joined at the level above, apart for the loop-break bench | the same |
| VBN, VBP | bias | bias |
| sense range | OUT from 1.0 V to VDD - 0.2 V | OUT from 0.2 V to VDD/2 + 0.3 V |

Outside its range the replica under-reads and the limit rises, never falls. The ratio error
at VDD/2 and at the range ends on the extracted cells is in `runs/signoff-table.md`.

## gd_dac

Trimmed unit current I_U times (LIM_SRC + 1) on PRE_SRC and times (LIM_SNK + 1) on
PRE_SNK, two matched preload outputs, and four floor currents for the comparator. The chain
runs from the IREF diode through the NMOS bias diode (2 uA in 34 trim units) and the trim
DAC ((84 + TRIM) units) to the PMOS reference diode (I_U/4), which feeds the PRE_SNK units
and, through a cascoded feed of 5/8 I_U, the NMOS reference of the PRE_SRC units. The ratio
PRE_SRC/PRE_SNK at equal codes depends on the feed and the two output groups only, because
the trim DAC and the PMOS reference are common to both.

| port | function |
|---|---|
| IREF | the bias block sinks 10 uA out of it (the PMOS diode XMP0) |
| LIM_SRC2..LIM_SRC0 | 3.3 V CMOS code of PRE_SRC, no static current |
| LIM_SNK2..LIM_SNK0 | 3.3 V CMOS code of PRE_SNK, no static current |
| TRIM4..TRIM0 | 3.3 V CMOS trim code, common to both outputs |
| PRE_SRC | sinks (LIM_SRC + 1) I_U, from 0.7 V to VDD - 0.5 V |
| PRE_SNK | sources (LIM_SNK + 1) I_U, from 0.5 V to VDD - 0.7 V |
| FLR_SRC, FRF_SRC | 2 uA sourced, and its matched 2 uA sunk (cascoded) |
| FLR_SNK, FRF_SNK | 2 uA sunk, and its matched 2 uA sourced |
| LIMS, NEARK | 3.3 V, from gd_cmp, high while the source is in limit or the sink nears its limit: either cuts the idle clamp of psc |

Only the code paths are split between the halves. The PRE_SRC groups of 8, 16 and 32
sub-units are switched in their drains by XSN0..XSN2 on LIM_SRC0..2, and the PRE_SNK groups
by XSP0..XSP2 on the complements of LIM_SNK0..2. Six inverters (XI0 to XI5) make the
complements of both codes. The units, the references and their common-centroid maps are
shared, so the halves are independent in DC but not in time, since the NMOS reference is
fed from yb, the gate line of the PRE_SNK units.

A group that switches on takes channel charge from its gate line (xb or yb). A MOS
capacitor of the unit's type on that line, whose channel forms as its group turns on,
gives the charge back: XDN0..XDN2 on xb, their channels on the complements of LIM_SRC, and
XDP0..XDP2 on yb. Each half was fitted on the extracted cell with the other half's code
held, at typical, slow_cold and fast_hot. XDN is 0.297 times its group's width, which gives
PRE_SRC its shortest settling on its own code steps, and XDP is 0.28 times, which disturbed
PRE_SRC least while LIM_SNK stepped with PRE_SNK in compliance.

While one half is in limit the other has no sensed current, so its comparison node leaves
the diode's level and its output collapses, with the cascode and the units in triode. Its
units then dump no charge when their group switches, and a capacitor driven from the code
would disturb the other half alone. XDP's channels are therefore switched between psc and
VDD (XCS0..XCS2 to psc while the group is off, XCP0..XCP2 to VDD while it is on), so they
move only as far as psc moves. In compliance that is 0.45 to 0.56 V (LIM_SNK 7 to 0,
typical, extracted), where the capacitor's channel is nearly gone at psc, and in collapse
psc sits near VDD and nothing moves. XDN keeps its channels on the code complements: xb
feeds nothing of PRE_SNK.

While both halves are idle, a follower (XMPK, 16 of XMPC's fingers) holds psc about 0.25 V
under VDD and takes the whole preload, 100 uA at LIM_SNK 3, through two switches in series
on NEARK and LIMS. Without it psc sat at VDD while the sink was idle, and on entry it slewed
down about 0.55 V as the current ramped, pulling yb about 40 mV low through the units'
gate-drain capacitance, so PRE_SNK read about 25 % high as the sink reached the limit
(`doc/notes/sink-entry-collapse.md`). The follower's gate is ym, the middle of the 67 kOhm
between yb and ya, 0.22 V above XMPC's gate, so at psc's level in limit it takes under 1 %
of the preload and XMPC takes over as the sense current nears the preload. NEARK cuts the
clamp once the sink's diode carries 0.5 uA, a quarter of the floor, so the sink's pull and
lag hold never see it. LIMS cuts it while the source is in limit, and the idle sink then
collapses as before, because a clamp left live there let a LIM_SNK step move PRE_SRC by
4.7 % (typical) to 5.6 % (fast_hot). The clamp adds its preload to the quiescent current.

blk_dac_iso holds one half in limit at code 3 on gd_cmp's own comparison nodes while the
other, idle half's code steps. The table gives the extracted cell of commit 81cac7b
(blk_dac_iso in the core configuration, blk_dac in the whole-circuit configuration, each run
alone at each corner). snk_dev_pct is a spike within 50 ns of each LIM_SRC edge, which
enters through ya, the cascode gate line. The settling figures have the stepping half's
output in compliance.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| PRE_SRC, peak deviation while LIM_SNK steps 0 -> 7 -> 0 (src_dev_pct) | +0.67 % | +0.69 % | -0.59 % |
| PRE_SNK, peak deviation while LIM_SRC steps 0 -> 7 -> 0 (snk_dev_pct) | -2.65 % | -2.59 % | +2.39 % |
| PRE_SRC settling to 0.5 %, LIM_SRC 0 -> 7, 7 -> 0, 3 -> 4 | 249, 108, 349 ns | 258, 94, 327 ns | 53, 170, 351 ns |
| PRE_SNK settling to 0.5 %, LIM_SNK 0 -> 7, 7 -> 0, 3 -> 4 | 1641, 1703, 48 ns | 1409, 1479, 53 ns | 1929, 1983, 51 ns |

I_U at TRIM 16 read 24.07 to 24.41 uA in the crossing runs (`runs/crossings.md`,
schematic), one trim step being 1 % of it. The hand estimate of the ratio's mismatch at
LIM 3, from the kit's Avt and beta figures, is a sigma of about 0.20 %, most of it from the
NMOS reference (0.16 %); 30 mismatch seeds of the schematic at LIM 3 gave 0.22 %, before
the trim units went from 32 to 34.

The IREF diode's ten 1 uA units sit at a Vsg of about 1.05 V, and one trim unit is 1/34 of
the 2 uA bias, about 59 nA. Over 30 mismatch seeds the source and sink floor pairs matched
with a sigma of 0.43 % and 0.72 %.

## gd_cmp

Current comparator with a source half and a sink half that share the DAC. In the source
half the comparison node XS takes the sensed current and the DAC's 2 uA floor in and the
preload out, so its diode carries the floor plus the excess and never starts from zero. A
1:10 mirror of that diode, of which 7 parts pass a 320 kOhm, 4 pF lag, gives G = 10 at DC
and 3 above about 0.4 MHz; the ten floors it also copies are taken back by a mirror of the
DAC's reference FRS. What remains, G times the excess, flows through a one-way diode whose
node is clamped about 0.1 V short of conduction below the limit, and is copied 1:1 into GP
to pull it up. The sink half is the mirror image and pulls GN down. The flags rise when the
pull exceeds 7 uA, the loop's steady pull less G times half a trim step. While a half is idle its
comparison node collapses, and a copy of its diode against 0.5 uA (half the diode's width,
so 1 uA in the diode) closes a switch that ties the lag node to a reference of eight diode
units at 14 uA, 1.5 to 1.75 uA a unit, and opens a switch in series with the pull. The
complement of the source's idle signal (LIMS) and a whole copy of the sink's diode against
0.5 uA (NEARK) go out to gd_dac's idle clamp. The
lagged 7 of G then start near their level in limit, and with the switch closed the pull
cannot flow (7 x 1.75 + 3 x 1 uA stays under the 20 uA floor cancel), so no limit settles
on the reference. In limit the diode carries 2 to 4 uA and both switches are in their
limit state. The model's block
run of the output stage in limit (`benches/model_stage.sp`) reads that steady pull at 8.2
to 8.7 uA rather than the 12 uA assumed for the threshold, so the search lands a little
low; the trimmed limits read -2.1 to +1.7 % at the three corners (CI run of commit
2d75bc3).

| port | function |
|---|---|
| XS, XK | comparison nodes, where the sensed, preload and floor currents meet |
| FRS, FRK | floor references: the DAC sinks 2 uA from FRS and sources 2 uA into FRK |
| PULLP, PULLN | pulls into GP and GN |
| TESTA | 3.3 V, high in test mode: cuts both pulls, keeps the flags |
| FLAGS, FLAGK | 3.3 V flags |
| LIMS, NEARK | 3.3 V, for gd_dac's idle clamp: LIMS high while the source is in limit (XMN1 over about 1 uA), NEARK while XMP1 carries over 0.5 uA |
| VBN, VBP | bias |

## Level shifters and power-on detector

gd_lsup shifts a VDDD-level bit to VDD (ports VDD, VSS, VDDD, A, Y, FR, FS) with a
cross-coupled PMOS latch flipped by two NMOS pull-downs driven by A and its complement;
Y = FS + Q (not FR), so FR forces Y low and FS forces it high whatever A and VDDD. gd_lsdn
shifts a VDD-level flag to VDDD (ports VDD, VSS, VDDD, A, Y); VDDD at 0 gives Y = 0. Neither
draws static current.

gd_por (ports VDD, VSS, VDDD, IB, POR) holds POR high at the VDD level while VDDD is absent
or below about 0.6 to 0.85 V over the corners, and drives the twelve shifters' force
inputs, so that LIM_SRC = LIM_SNK = 0, TRIM = 16 and TEST = 0 until the logic supply is
valid. It draws the 2 uA
of IB plus at most 1 uA; a 0.5 uA source added while POR is high gives its hysteresis
(`runs/crossings.md` gives the thresholds).

## gd_tsd

gd_tsd (ports VDD, VSS, VBP, GP, GN, TSD) turns the output stage off when the die is too
hot. A PMOS pair in weak inversion, XMP1 of one unit and XMP2 of eight with its source on
rppd R1 and its n-well on that source, runs at equal currents set by the NMOS legs XMN1
and XMN2, so R1 carries dVsg = n (kT/q) ln 8, about 0.15 V at 160 C, and the core current
is dVsg / R1 (0.7 uA at 27 C). Both legs return through R2 + R3, which holds
v = 2 (R2 + R3) / R1 x dVsg: a voltage proportional to absolute temperature whose scale is
a ratio of rppd and of device sizes, so rppd's 10 % spread and IBIAS do not enter it. The
comparator XMNC, biased at 5 uA from gd_bias through VBP, sets that rising voltage against
its own gate voltage, which falls with temperature. Above the crossing its drain c falls,
TSD rises, tb falls, and GP is pulled to VDD by XMPU and GN to VSS by XMND (through tn,
tb inverted), so the output goes high-impedance. tb also opens XMNH, which puts R3 (9 % of
R2) back in series and raises v, so the release lies about 13 C under the trip. Both pulls
follow tb, so neither acts before the hysteresis has closed. tb's strong pull-up holds XMPU
off while TSD is undecided, at power-up and in the simulator's operating-point search
(`doc/notes/whole-circuit-op-tsd.md`). The core starts through XMNS while its NMOS gate is
low (XMPX, 0.5 uA from VBP, against XMNX). The block draws about 1.8 uA at 27 C, 18 MOS in
all (22 as drawn, with the dummies). FLAG_TSD reaches the logic through a third gd_lsdn.

Spread by hand: the 8 % step of v that the hysteresis makes (about 38 mV) spans 12 C, so
the crossing moves about 3 mV/K. The kit's ss and ff corners move the hv NMOS threshold by
about +-45 mV, which alone moves the trip by about +-15 C; the gate-voltage difference
moves by under 1 % (a few mV) in weak inversion, and at ss it rises a little, against the
threshold. The first cut, with an NMOS difference in moderate inversion, spread 52 C
between ss and ff (`doc/notes/tsd-process-spread.md`). Mismatch: XMNC's offset sigma is
0.4 mV and the NMOS legs', which moves v by about as much, 0.6 mV; the trip and release
spread by 1.3 to 1.7 C sigma over the seeds.

The cell is drawn in `layout/gd_tsd.tcl`. XMP2 sits in two halves of eight 16 um fingers
on either side of XMP1, each in its own well on sp (XMP1's well is on VDD), with a dummy on
sp at each end. XMN1 and XMN2 are side by side between end dummies. The three rppd
resistors are 15, 23 and 2 units of 0.5 x 20 um in series, all at one pitch, so that each
unit's head resistance (about 140 Ohm) scales every resistor alike and the ratios hold.
The cell measures 95.1 x 171.4 um.

| corner | view | trip (C) | release (C) | hysteresis (C) | supply at 27 C (uA) | supply, most below the trip (uA) |
|---|---|---|---|---|---|---|
| typical | schematic | 169.8 | 156.8 | 13.0 | 1.82 | 8.9 |
| typical | extracted (C) | 170.2 | 156.8 | 13.5 | 1.81 | 11.7 |
| slow_cold | schematic | 184.7 | 171.8 | 12.9 | 1.69 | 10.9 |
| slow_cold | extracted (C) | 184.7 | 172.3 | 12.5 | 1.68 | 10.4 |
| fast_hot | schematic | 152.7 | 138.8 | 14.0 | 1.98 | 13.2 |
| fast_hot | extracted (C) | 152.7 | 139.3 | 13.5 | 1.96 | 11.1 |

The extracted figures come from the block bench in the CI run of commit 0e97cda, the
schematic ones from `signoff sim signoff/guepard.toml blk_tsd --corner CORNER --schematic`
on the same commit; the bench sweeps the temperature from -40 to 220 C and back in 0.5 C
steps at each corner's process and supply, so the supply's peak near the trip is read
0.2 C or more before it and moves with where the steps fall. Over 12 mismatch seeds of the
extracted cell the release reads 152.8 to 159.3 C at typical and 134.8 to 141.8 C at
fast_hot (same run). The PSP models are fitted from -40 to 125 C ("SG13G2 Process
Specification", section 1.2), so every figure above 125 C is an extrapolation of them.

![gd_tsd layout](gd_tsd_layout.png)

## Layout

The four drawn cells are built by the Magic scripts in `layout/` from the kit's device
generators. gd_sense_src, gd_sense_snk and gd_cmp are drawn as rows of devices, each with a
wiring channel above it. Every terminal of a row rises in metal2 to a metal3 track of its
net in the channel, a gate first jogging left in metal1, and metal4 trunks on the left join
each net's tracks across the channels and carry the port labels. gd_dac places its matched
arrays in two tiers that face a bus of metal4 lines between them, PMOS above and NMOS below,
and most of its placement maps come from `layout/dac_pattern.py`.
