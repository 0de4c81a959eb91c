* Bench harness shared by the decks of guepard-drive: supplies, the IBIAS source and the
* 1.2 V pin drivers. A deck sets .param lim, trim, test, lim_b (LIM after the change) and
* tlc (time of the change; 1 s for none) before it includes this file.
* Supplies: VDD from {vdd}, VDDD from {vddd} (the corner's values); VMID holds VDD/2, the
* far end of every load.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vmid mid 0 {vdd/2}
* IBIAS: 10 uA sunk by the IP, from a bench source with 10 MOhm and 1 pF in parallel
* (ibsrc; a deck with several copies of the IP gives each its own)
.subckt ibsrc VDD IB
I1 VDD IB 10u
R1 VDD IB 10meg
C1 VDD IB 1p
.ends ibsrc
XIB vdd ibias ibsrc
* Register pins: each bit from a source with a 10 ns edge through 1 kOhm (the wiring
* from gd_trim_ctrl's flops). LIM goes from lim to lim_b at tlc.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
VL2 l2s 0 pwl(0 {vddd*bit(lim,2)} {tlc} {vddd*bit(lim,2)} {tlc+10n} {vddd*bit(lim_b,2)})
VL1 l1s 0 pwl(0 {vddd*bit(lim,1)} {tlc} {vddd*bit(lim,1)} {tlc+10n} {vddd*bit(lim_b,1)})
VL0 l0s 0 pwl(0 {vddd*bit(lim,0)} {tlc} {vddd*bit(lim,0)} {tlc+10n} {vddd*bit(lim_b,0)})
RL2 l2s lim2 1k
RL1 l1s lim1 1k
RL0 l0s lim0 1k
VT4 t4s 0 {vddd*bit(trim,4)}
VT3 t3s 0 {vddd*bit(trim,3)}
VT2 t2s 0 {vddd*bit(trim,2)}
VT1 t1s 0 {vddd*bit(trim,1)}
VT0 t0s 0 {vddd*bit(trim,0)}
RT4 t4s trim4 1k
RT3 t3s trim3 1k
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k
VTS tss 0 {vddd*test}
RTS tss test 1k
* flag outputs load: 50 fF of register input and wiring each
CFS flag_src 0 50f
CFK flag_snk 0 50f
