# Trim by the logic

`signoff sim` of the benches trim_logic and trim at the typical corner (tt, 27 C, 3.3 V),
commit 3f71c75 with local changes, 2026-12-22, the four drawn cells from their extracted netlists.
In trim_logic, gd_trim_ctrl ran in Icarus through d_cosim and trimmed the transistors:
TEST high, TRIM_OVR low, the follower at VDD/2, the tester sinking 20 mA from OUT with
1 nF on it. The trim bench ran its own SAR on the same circuit.

| run | code | DONE | TRIM_FAIL |
|---|---|---|---|
| gd_trim_ctrl through d_cosim | 14 | 1 (at 82.8 us) | 0 |
| trim bench | 14 | | 0 |

The two codes agree.
