blk_example: a block deck cut short
.include cells/gd_cmp.sp
Vdd vdd 0 {vdd}
