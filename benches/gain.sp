* gain: open-loop DC gain into 1 kOhm to VDD/2
.param lim_src=3 lim_snk=3 trim=16 test=0
.param lim_src_b=3 lim_src_c=3 lim_snk_b=3 lim_snk_c=3 tlc=1 tlk=2
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1

* open-loop amplifier
Vin ins 0 dc {vdd/2} ac 1
Rin ins inp 1k
XDUT vdd 0 vddd inp inn op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* dc-only servo, corner 5 uHz
* It feeds back 1/(w^2 L C) = 2.5e-9 of OUT at 0.1 Hz, a loop gain under 2e-4 at 95 dB.
Lsv op inn 1g
Csv inn 0 1

* load
Cl op 0 1n
Rl op mid 1k

.control
ac dec 10 0.01 10
let av = abs(v(op)/v(inp))
meas ac av01 find av at=0.1
let av_db = 20*log10(av01)
let beta = abs(v(inn)/v(op))
meas ac servo_ratio find beta at=0.1
if servo_ratio > 1e-7
  echo "Error: the servo feeds back $&servo_ratio of OUT at 0.1 Hz"
  quit 1
end
let vout_dc_mv = 1000*(v(op)[0] - v(inp)[0])
echo "av_db = $&av_db"
echo "servo_ratio = $&servo_ratio"
.endc
.end
