# Trim by the logic

`signoff sim` of the benches trim_logic and trim at the typical corner (tt, 27 C, 3.3 V),
commit 2d75bc3, 2026-12-22, the four drawn cells from their extracted netlists.
In trim_logic, gd_trim_ctrl ran in Icarus through d_cosim and trimmed the transistors in
the tester's order: reset, TEST raised, the 20 mA load applied, the search. TRIM_OVR was
low, LIM_SRC_PIN and LIM_SNK_PIN held 5 and 2 (TEST forces both codes to 3), and the
follower sat at VDD/2 with 1 nF on OUT. The trim bench ran its own SAR on the same circuit.

| run | code | DONE | TRIM_FAIL |
|---|---|---|---|
| gd_trim_ctrl through d_cosim | 14 | 1 (at 83.0 us) | 0 |
| trim bench | 14 | | 0 |

The two codes agree.
