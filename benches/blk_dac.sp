blk_dac probe
.include cells/gd_dac.sp
X1 vdd 0 iref 0 0 0 0 0 0 0 0 a b c d e f gd_dac
Vdd vdd 0 {vdd}
Ii iref 0 10u
Ra a 0 1k
Rb b 0 1k
Rc c 0 1k
Rd d 0 1k
Re e 0 1k
Rf f 0 1k
M1 g g 0 0 sg13_hv_nmos w=1u l=1u
Rg g vdd 100k
.option num_threads=1
.control
op
let x = v(g)
echo "vg = $&x"
.endc
.end
