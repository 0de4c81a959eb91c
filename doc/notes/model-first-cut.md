# Model bench: three faults of its first cut

Seen on `signoff sim` of the model bench at typical while it was written (a scratch copy of
signoff/guepard.toml with the bench added).

The DAC deck read the whole bench current. model_dac.sp first stood 101 uA of sense current
into each comparison-node diode, the value of the limit at 20 mA. Fed by gd_bias, as in the
IP, the DAC's LIM 3 preload is about 102.5 uA (the bias copy runs 2 to 3 % above the 10 uA
that blk_dac's bench reference gives), so the output pulled its node down and the ammeter
read exactly 101 uA, at TRIM 16 and 31 alike; the trim step came out at 0.48 % instead of
1 %. The standing current is now 130 uA, above the largest preload at LIM 3, and the step
reads 0.999 %.

The comparator deck ignored its pull. blk_cmp.sp read each trip at a pull written as 12u in
its meas lines, so the run at 7 uA of pull gave the same trip and the gain G could not be
found. The pull is now a node voltage, {ipull}, that the meas lines cross.

The model's limit delay was too long. With a linear output stage of the quiescent
transconductance the current rose at 15 mA/us and reached the limit only after 1.8 to
2.1 us, against the transistors' 1.1 to 1.35 us settle. The class-AB stage is now linear to
4 I_Q and square law beyond, as a Monticelli stage with one side off is, and the model's
delay is 0.89 to 1.18 us over the three corners (CI run of commit 3f71c75).
