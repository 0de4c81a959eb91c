* known loop broken as the lloop bench breaks the limit loop
* comparison node d (10 kOhm), two poles (10 kHz, 2 MHz), and a return current
* -10 mS v(b) from a 1 MOhm source: A = 100 / ((1 + jf/10k)(1 + jf/2M)), and current
* injection reads T_i = A + 10k/1MEG
Rd d 0 10k
G1 0 a d 0 1m
Ra a 0 1k
Ca a 0 15.9155n
G2 0 b a 0 1m
Rb b 0 1k
Cb b 0 79.5775p
G3 s 0 b 0 10m
Rs s 0 1MEG
Vys s js 0
Vxs js d 0
Iis 0 js dc 0 ac 1
.control
ac dec 20 1 1g
let t = -i(vys)/i(vxs)
wrdata lloop_known_i.txt t
.endc
.end
