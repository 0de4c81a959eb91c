* startup: power-up of the whole circuit, and a short with no logic supply
.option num_threads=1 reltol=1e-4
.include cells/guepard_drive.sp

* supplies and ibias sources
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 15u 0 20u {vddd})
Vmid mid 0 pwl(0 0 10u {vdd/2})
Iia vdd ibias pwl(0 0 10u 10u)
Ria vdd ibias 10meg
Cia vdd ibias 1p
Iib vdd ibiasb pwl(0 0 10u 10u)
Rib vdd ibiasb 10meg
Cib vdd ibiasb 1p

* registers on VDDD: LIM_SRC 3, LIM_SNK 3, TRIM 16, TEST 0
Bhi hi 0 V = v(vddd)
Rh1 hi l1 1k
Rh0 hi l0 1k
Rh4 hi t4 1k
Rlo lo 0 1k

* follower
Bina ina 0 V = v(vdd)/2
Rina ina inpa 1k
XA vdd 0 vddd inpa opa opa ibias lo l1 l0 lo l1 l0 t4 lo lo lo lo lo fsa fka fta guepard_drive
Cla opa 0 1n
Rla opa mid 1k

* follower into a 10 Ohm short, VDDD at 0
Vdb vdddb 0 0
Binb inb 0 V = v(vdd)/2 + 0.25*v(vdd)/{vdd}
Rinb inb inpb 1k
XB vdd 0 vdddb inpb opb opb ibiasb lo lo lo lo lo lo lo lo lo lo lo lo fsb fkb ftb
+ guepard_drive
Vamb opb outb 0
Clb outb 0 1n
Rlb outb mid 10

* flag loads
CFA fsa 0 50f
CFB fka 0 50f
CFC fsb 0 50f
CFD fkb 0 50f
CFE fta 0 50f
CFF ftb 0 50f

.control
tran 20n 40u
meas tran ishort find i(vamb) at=39.9u
let ishort_noddd_ma = 1000*ishort
echo "ishort_noddd_ma = $&ishort_noddd_ma"
let verr = v(opa) - v(inpa)
wrdata startup_wave.txt verr
.endc
.end
