# gd_por: VDDD sense NMOS too weak at ss -40 C

Cause: the first cut used a 1u/8u hv NMOS as the VDDD sense device against 1.5 uA
(0.5 uA always plus 1 uA while POR is high). A long channel raises its Vgs
well above Vt: at ss -40 C it needs 1.18 V for 1.5 uA, so with VDDD = 1.08 V node X never
fell and POR stayed high (blk_por at VDD 3.6 V, VDDD 1.08 V, mos_ss, -40 C).

Fix: sense NMOS 1u/2u and a 0.5 uA + 0.5 uA (hysteresis) load. Its Vgs at 1 uA is
0.85 V (ss -40 C) to 0.66 V (ff 125 C), so VDDD thresholds are 0.87/0.80 V (rise/fall)
at slow_cold and 0.70/0.59 V at fast_hot, well below the 1.0 V valid level.
