blk_example: a block deck as the model bench reads it
.include cells/gd_bias.sp
.include cells/gd_cmp.sp
.param ipull=12u
Vdd vdd 0 {vdd}
.control
echo "trip_src_ua = 101.2"
.endc
.end
