# guepard-drive: production trim

The source and sink current limits share one 5-bit trim of the DAC's unit current, set once
at production test. The IP's own logic, `gd_trim_ctrl`, searches the code by successive
approximation on the source half's limit flag while the tester sinks 20 mA from OUT. The
tester then reads the code on TRIM[4:0], stores it in the product's non-volatile memory and, at every
power-up, writes it back through TRIM_PIN with TRIM_OVR high.

## Conditions

| quantity | value |
|---|---|
| temperature | 27 C |
| VDD | 3.3 V |
| VDDD | 1.2 V |
| IBIAS | 10 uA sunk by the IP, from a source of at least 10 MOhm; the codes and figures on this page come from 10 uA beside 10 MOhm from VDD, about 10.25 uA at 3.3 V, and before trim the limit scales with IBIAS |
| CLK | 10 MHz |
| amplifier | follower: INN tied to OUT, INP at VDD/2 through at most 1 kOhm |
| load | a current sink of 20 mA from OUT to VSS, at most 1 nF on OUT, no other load |
| LIM_SRC_PIN, LIM_SNK_PIN | any codes (the logic forces both to 3, the 20 mA code, while TEST is high) |
| TRIM_OVR | low |

## Sequence

The order is the one that the transistor record `runs/trim-logic.md` runs: reset, TEST
raised, the load applied, the search.

1. Hold RST_N low for at least two CLK cycles with TEST and TRIM_OVR low, then release it.
   The registers come up at LIM_SRC 0, LIM_SNK 0, TRIM 16 and TEST_A low. The follower input
   is at VDD/2 and OUT carries no load but its capacitance.
2. Raise TEST. After its two synchroniser stages the logic sets LIM_SRC and LIM_SNK to 3
   and TEST_A high, which cuts the comparator's pull while its flags still report, and
   starts the search from the MSB.
3. Within 1 us of raising TEST, apply the 20 mA sink. The first flag is read 16 us after
   TEST, so OUT has settled by then.
4. Each bit is tried for 162 clocks (SETTLE = 160 clocks after TRIM changes, plus the flag's
   synchroniser). The bit is kept while FLAG_SRC is high, that is while the limit at the
   trial code is still below the 20 mA that the tester draws.
5. Wait for DONE, which rises about 83 us after TEST (at most 100 us). Read TRIM_FAIL and
   TRIM[4:0] one clock or more after DONE rises: TRIM holds the result from one clock after
   DONE, and in DONE's first clock it still holds the last trial code, one step high when
   the last bit is dropped.
6. Reject the part if TRIM_FAIL is high or DONE has not risen after 100 us. TRIM_FAIL is
   raised on a result of 0 or 31, which a flag stuck at one level always gives, so a
   broken flag path or an untrimmed limit outside the trim range fails here.
7. Store the code. Remove the load and lower TEST. LIM_SRC and LIM_SNK then follow their
   pins again, each after two agreeing samples.
8. Check the trimmed limit (below). Write the stored code back through TRIM_PIN with
   TRIM_OVR high whenever the logic has been reset.

Applying the load before TEST is not part of the procedure. At LIM 0 the part would sit in
its 5 mA limit with OUT at VSS when TEST rises, a state that no transistor run covers.

The search returns the floor code, the highest code whose limit is still below the tester's
20 mA. The flag threshold sits half a trim step below the loop's steady pull, so that the
result is centred on the 20 mA setting rather than up to one step low.

## Limit check after trim

With TEST low, TRIM_OVR high, the stored code on TRIM_PIN and LIM_SRC_PIN and LIM_SNK_PIN
at 3:

| step | condition | limit |
|---|---|---|
| source | INP at VDD/2 + 0.25 V, 1 Ohm from OUT to VDD/2 | output current 18 to 22 mA |
| sink | INP at VDD/2 - 0.25 V, 1 Ohm from OUT to VDD/2 | current into OUT 18 to 22 mA |

These are the binding rows' limits (20 mA within 10 %). At typical the trim bench finds code
14 and then reads -1.4 % (source) and -1.1 % (sink), the worse of 1 Ohm and 1.1 x the
limit, on the schematic with the extracted core; the worst of the three corners after trim
is -2.0 % and -2.1 % (slow_cold), and the worst of 12 mismatch seeds at -40 and 125 C is
-2.2 % and -3.8 % (CI run of commit 2d75bc3, `runs/signoff-table.md`). The same trim run by
`gd_trim_ctrl` through d_cosim on the transistors at typical, in the order above, also ends
on code 14 (`runs/trim-logic.md`).

The split codes need no trim of their own. After the trim at LIM 3 the source at LIM_SRC 7
and the sink at LIM_SNK 7 read within 1.7 % of 40 mA, and the 5 mA side within 6.8 % of
5 mA, at the three corners.

## Thermal shutdown

The shutdown's trip (153 to 185 C over the corners, extracted core, CI run of commit
0e97cda) lies far above any temperature the tester can hold, and it has no trim, so it is
not exercised at production. Its trip and release are set by ratios of rppd and of device
sizes and are covered by the corner and mismatch rows of the design (`doc/datasheet.md`).
The test checks the flag's path only: FLAG_TSD must read low throughout the trim at 27 C.
A part whose FLAG_TSD reads high there, or whose limit checks above fail with OUT near
VDD/2 and no current, has its shutdown stuck tripped and is rejected.

## Misses

No row of the specification is missed in the CI run of commit 2d75bc3, and
`signoff/pending` holds none. Two limits of this procedure are known. A part whose
untrimmed limit is 15 % or more below 20 mA cannot be trimmed, since code 31 adds only
15 % of the unit current; the search then ends on 31 with TRIM_FAIL (the logic bench trims
from -13 %, code 30). The trim is made at LIM 3 only, and the other codes follow from the
DAC's ratios (the model puts the untrimmed LIM 0 at +1.6 % for the source and +2.8 % for
the sink where LIM 3 is at +2.2 % and +2.5 %, `runs/model-sweep.md`). The datasheet lists
the other recorded misses with their best figures.
