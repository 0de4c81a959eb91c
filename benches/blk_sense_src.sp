blk_sense_src: ratio of the source sense mirror, pair at 2 mA, OUT at VDD/2 and at the range ends
* ratio_err_pct = 100 (20 I_replica - I_pair) / I_pair, with I_replica the current that
* ISRC delivers into the comparison-node diode (the standing bias cancelled in the cell).
* The GP drive is searched at each OUT level for 2 mA in the pair.
.include cells/gd_bias.sp

.param vgp=2.0 vo=1.65

Vdd vdd 0 {vdd}

* bias: gd_bias sinks the 10 uA IBIAS from a bench source (10 MOhm, 1 pF)
Ib vdd ib 10u
Rib vdd ib 10meg
Cib vdd ib 1p
XB vdd 0 ib vbn vbp vcn vcp vdd vdd gd_bias

* gate drive through the gain node's impedance; OUT held by the output through 1 Ohm,
* its source offset by the 2 mV that the pair's current drops there
Vg gps 0 {vgp}
Rg gps gp 10k
Vo vos 0 {vo - 2m}
Ro vos out 1

* RDS and BIN joined as at the level above
Xdut vdd 0 gp out isrc rds rds vbn vbp gd_sense_src

* comparison node as in limit: the comparator's NMOS diode (8u/2u) carries the 3 uA that
* the DAC's 97 uA preload leaves of the 100 uA sensed; through an ammeter
Vm isrc dio 0
XLD dio dio 0 0 sg13_hv_nmos w=8u l=2u
Ipre dio 0 97u

.option num_threads=1

.control
option reltol=1e-4

* vectors that the operating points fill, made in the const plot first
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
let levels[1] = 1.0
let levels[2] = vsup - 0.2
let errors = vector(3)
let drains = vector(3)
let found = vector(3)
let k = 0
while k < 3
  setplot const
  let vnow = levels[k]
  alterparam vo = $&vnow

  * secant search of the gate drive for 2 mA in the pair
  let va = vsup - 1.1
  let vb = vsup - 1.3
  alterparam vgp = $&va
  reset
  op
  let const.fa = i(vo) - const.target
  setplot const
  let n = 0
  while n < 20
    alterparam vgp = $&vb
    reset
    op
    let const.fb = i(vo) - const.target
    let const.ipair = i(vo)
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
