blk_sense_snk: ratio of the sink sense mirror, pair at 2 mA, OUT at VDD/2 and at the range ends
.include cells/gd_bias.sp

.param vgn=1.3 vo=1.65

Vdd vdd 0 {vdd}

* bias
Ib vdd ib 10u
Rib vdd ib 10meg
Cib vdd ib 1p
XB vdd 0 ib vbn vbp vcn vcp vdd vdd gd_bias

* gate drive and output
* The output source is offset by the 2 mV that 2 mA drops across its 1 Ohm.
Vg gns 0 {vgn}
Rg gns gn 10k
Vo vos 0 {vo + 2m}
Ro vos out 1

* RDS and BIN joined as in the top
Xdut vdd 0 gn out isnk rds rds vbn vbp gd_sense_snk

* comparison node in limit, 3 uA in its diode
Vm dio isnk 0
XLD dio dio vdd vdd sg13_hv_pmos w=16u l=2u ng=2
Ipre vdd dio 97u

.option num_threads=1

.control
option reltol=1e-4

* vectors for the operating points, made in the const plot first
setplot const
let vsup = 0
let fa = 0
let fb = 0
let ipair = 0
let irep = 0
let vdrain = 0
op
let const.vsup = v(vdd)
setplot const
let target = 2e-3
let levels = vector(3)
let levels[0] = vsup/2
let levels[1] = 0.2
let levels[2] = vsup/2 + 0.3
let errors = vector(3)
let drains = vector(3)
let found = vector(3)
let k = 0
while k < 3
  setplot const
  let vnow = levels[k]
  alterparam vo = $&vnow

  * secant search of the gate drive for 2 mA in the pair
  let va = 1.1
  let vb = 1.3
  alterparam vgn = $&va
  reset
  op
  let const.fa = -i(vo) - const.target
  setplot const
  let n = 0
  while n < 20
    alterparam vgn = $&vb
    reset
    op
    let const.fb = -i(vo) - const.target
    let const.ipair = -i(vo)
    let const.irep = i(vm)
    let const.vdrain = v(rds) - v(out)
    setplot const
    if abs(fb) < 1e-7
      let found[k] = 1
      break
    end
    let vc = vb - fb * (vb - va) / (fb - fa)
    let va = vb
    let fa = fb
    let vb = vc
    let n = n + 1
  end
  let errors[k] = 100 * (20 * irep - ipair) / ipair
  let drains[k] = vdrain * 1e3
  let k = k + 1
end

* a point whose search failed prints no figure
setplot const
let e = errors[0]
let d = drains[0]
if found[0] > 0
  echo "ratio_err_pct = $&e"
  echo "drain_mid_mv = $&d"
end
let e = errors[1]
let d = drains[1]
if found[1] > 0
  echo "ratio_lo_err_pct = $&e"
  echo "drain_lo_mv = $&d"
end
let e = errors[2]
let d = drains[2]
if found[2] > 0
  echo "ratio_hi_err_pct = $&e"
  echo "drain_hi_mv = $&d"
end
.endc
.end
