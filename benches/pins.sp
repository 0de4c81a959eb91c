* register pins, 10 ns edges
* The including deck sets lim, trim and test, and lim_b with tlc, when LIM changes to it.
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
