* startup: power-up of the whole circuit.
* VDD ramps from 0 to {vdd} in 10 us; VDDD ramps from 0 to {vddd} over 15-20 us (5 us
* after VDD is up); the IBIAS source (10 uA with 10 MOhm and 1 pF) ramps up with VDD; the
* 1.2 V pins come from registers on VDDD (LIM 3, TRIM 16, TEST 0), through 1 kOhm.
* Case 1 (XA): follower with INP at VDD/2 (bench divider of the ramping VDD, through
* 1 kOhm), 1 nF and 1 kOhm to VDD/2. settle_us: from the start of the VDD ramp, the last
* time |OUT - INP| exceeds 10 mV, in us (benches/post_startup.py).
* Case 2 (XB): VDDD held at 0, follower at VDD/2 + 0.25 V, a 10 Ohm short to VDD/2 all
* along: ishort_noddd_ma, the output current at 40 us, in mA. The detector must hold the
* limit at its 5 mA code (R5).
.option num_threads=1
.include cells/guepard_drive.sp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 15u 0 20u {vddd})
Vmid mid 0 pwl(0 0 10u {vdd/2})
Iia vdd ibias pwl(0 0 10u 10u)
Ria vdd ibias 10meg
Cia vdd ibias 1p
Iib vdd ibiasb pwl(0 0 10u 10u)
Rib vdd ibiasb 10meg
Cib vdd ibiasb 1p
* register outputs on VDDD: LIM = 011, TRIM = 10000, TEST = 0
Bhi hi 0 V = v(vddd)
Rh1 hi l1 1k
Rh0 hi l0 1k
Rh4 hi t4 1k
Rlo lo 0 1k
* case 1
Bina ina 0 V = v(vdd)/2
Rina ina inpa 1k
XA vdd 0 vddd inpa opa opa ibias lo l1 l0 t4 lo lo lo lo lo fsa fka guepard_drive
Cla opa 0 1n
Rla opa mid 1k
* case 2: no VDDD; its register outputs are then 0
Vdb vdddb 0 0
Binb inb 0 V = v(vdd)/2 + 0.25*v(vdd)/{vdd}
Rinb inb inpb 1k
XB vdd 0 vdddb inpb opb opb ibiasb lo lo lo lo lo lo lo lo lo fsb fkb guepard_drive
Vamb opb outb 0
Clb outb 0 1n
Rlb outb mid 10
CFA fsa 0 50f
CFB fka 0 50f
CFC fsb 0 50f
CFD fkb 0 50f
.control
tran 20n 40u
meas tran ishort find i(vamb) at=39.9u
let ishort_noddd_ma = 1000*ishort
echo "ishort_noddd_ma = $&ishort_noddd_ma"
let verr = v(opa) - v(inpa)
wrdata startup_wave.txt verr
.endc
.end
