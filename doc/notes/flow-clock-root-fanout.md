# Trim logic flow: the clock root drove 16 buffers

Seen: the first full run of the stock flow on gd_trim_ctrl (CTS_CLUSTER_SIZE 8,
CTS_BUF_DISTANCE 100) ended routed with no DRC or antenna violation, but its final
report listed one max fanout violation. The root buffer clkbuf_0_CLK drove all 16 leaf
buffers against the cells' limit of 8.

Cause: the 59 registers fit in a core of 100 um, so at a buffer distance of 100 um the
tree builder put no buffer between the root and the leaves.

Fix: CTS_BUF_DISTANCE = 50 in flow/config.mk gives a level of buffers between them (21
clock buffers, three on each path), and the final report counts no violation. The flow
bench adds the final report's slew, capacitance and fanout counts to its violations, so a
return of this fails flow_violations.
