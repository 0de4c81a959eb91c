* register pins, 10 ns edges
* The including deck sets lim_src, lim_snk, trim and test. Each code changes to its _b
* value at tlc and to its _c value at tlk.
VS2 s2s 0 pwl(0 {vddd*bit(lim_src,2)} {tlc} {vddd*bit(lim_src,2)} {tlc+10n} {vddd*bit(lim_src_b,2)}
+ {tlk} {vddd*bit(lim_src_b,2)} {tlk+10n} {vddd*bit(lim_src_c,2)})
VS1 s1s 0 pwl(0 {vddd*bit(lim_src,1)} {tlc} {vddd*bit(lim_src,1)} {tlc+10n} {vddd*bit(lim_src_b,1)}
+ {tlk} {vddd*bit(lim_src_b,1)} {tlk+10n} {vddd*bit(lim_src_c,1)})
VS0 s0s 0 pwl(0 {vddd*bit(lim_src,0)} {tlc} {vddd*bit(lim_src,0)} {tlc+10n} {vddd*bit(lim_src_b,0)}
+ {tlk} {vddd*bit(lim_src_b,0)} {tlk+10n} {vddd*bit(lim_src_c,0)})
RS2 s2s lim_src2 1k
RS1 s1s lim_src1 1k
RS0 s0s lim_src0 1k
VK2 k2s 0 pwl(0 {vddd*bit(lim_snk,2)} {tlc} {vddd*bit(lim_snk,2)} {tlc+10n} {vddd*bit(lim_snk_b,2)}
+ {tlk} {vddd*bit(lim_snk_b,2)} {tlk+10n} {vddd*bit(lim_snk_c,2)})
VK1 k1s 0 pwl(0 {vddd*bit(lim_snk,1)} {tlc} {vddd*bit(lim_snk,1)} {tlc+10n} {vddd*bit(lim_snk_b,1)}
+ {tlk} {vddd*bit(lim_snk_b,1)} {tlk+10n} {vddd*bit(lim_snk_c,1)})
VK0 k0s 0 pwl(0 {vddd*bit(lim_snk,0)} {tlc} {vddd*bit(lim_snk,0)} {tlc+10n} {vddd*bit(lim_snk_b,0)}
+ {tlk} {vddd*bit(lim_snk_b,0)} {tlk+10n} {vddd*bit(lim_snk_c,0)})
RK2 k2s lim_snk2 1k
RK1 k1s lim_snk1 1k
RK0 k0s lim_snk0 1k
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
