* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vmid mid 0 {vdd/2}

* ibias source
.subckt ibsrc VDD IB
I1 VDD IB 10u
R1 VDD IB 10meg
C1 VDD IB 1p
.ends ibsrc
XIB vdd ibias ibsrc

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* flag loads
CFS flag_src 0 50f
CFK flag_snk 0 50f
CFT flag_tsd 0 50f
