* diffpair characterisation at the stage-1 current density
*----------------------------------------------------------------------
* Each pair carries 20 uA per um of each device (1.2 mA a side for the
* 60 um stage-1 pair), drains held 0.36 V under the supply as behind the
* stage-1 load, gates at 0.7 V common mode. A differential sweep of
* +-20 mV gives gm at balance and the input offset where the two drain
* currents are equal. Without mismatch that offset is the systematic one
* that the wiring's resistance leaves. An offset past the sweep still
* prints a figure past 20 mV, which fails DP_VOS and, as one sample,
* exceeds the DP_OS bound.

.param vcm=0.7 vload=0.36 idens=20u

VDD   vdd 0 {vdd}
VCM   cm 0 {vcm}
VID   vid 0 0
EGP   gp cm vid 0 0.5
EGN   gn cm vid 0 -0.5

* pairs under test
X8    d8p d8n gp gn t8 0 diffpair_w8_nf4
VD8P  vdd d8p {vload}
VD8N  vdd d8n {vload}
IT8   t8 0 {idens*2*8}

X16   d16p d16n gp gn t16 0 diffpair_w16_nf8
VD16P vdd d16p {vload}
VD16N vdd d16n {vload}
IT16  t16 0 {idens*2*16}

X60   d60p d60n gp gn t60 0 diffpair_w60_nf24
VD60P vdd d60p {vload}
VD60N vdd d60n {vload}
IT60  t60 0 {idens*2*60}

X80   d80p d80n gp gn t80 0 diffpair_w80_nf32
VD80P vdd d80p {vload}
VD80N vdd d80n {vload}
IT80  t80 0 {idens*2*80}

.control
set num_threads=1
dc VID -20m 20m 0.25m
foreach size 8 16 60 80
  let id = i(vd$size{p}) - i(vd$size{n})
  let g = deriv(id)
  meas dc gm$size find g at=0

  * offset, also past the sweep
  * Where the currents do not cross inside the sweep, the offset is taken
  * on the tangent at the nearer end, so that the pair still prints a
  * figure past the end instead of voiding the run. The tangent overstates
  * a far offset. A flat end is taken at the end itself.
  let vin = v(vid)
  let last = length(id) - 1
  if id[0] ge 0
    if g[0] gt 0
      let vos$size = vin[0] - id[0] / g[0]
    else
      let vos$size = vin[0]
    end
  else
    if id[last] le 0
      if g[last] gt 0
        let vos$size = vin[last] - id[last] / g[last]
      else
        let vos$size = vin[last]
      end
    else
      meas dc vos$size when id=0
    end
  end
end
let gmw_w8 = gm8 * 1e3 / 8
let gmw_w16 = gm16 * 1e3 / 16
let gmw_w60 = gm60 * 1e3 / 60
let gmw_w80 = gm80 * 1e3 / 80
let avt_w8 = vos8 * 1e3 * sqrt(8 * 0.13)
let avt_w16 = vos16 * 1e3 * sqrt(16 * 0.13)
let avt_w60 = vos60 * 1e3 * sqrt(60 * 0.13)
let avt_w80 = vos80 * 1e3 * sqrt(80 * 0.13)
let vos_w8 = abs(vos8) * 1e3
let vos_w16 = abs(vos16) * 1e3
let vos_w60 = abs(vos60) * 1e3
let vos_w80 = abs(vos80) * 1e3
print gmw_w8 gmw_w16 gmw_w60 gmw_w80
print avt_w8 avt_w16 avt_w60 avt_w80
print vos_w8 vos_w16 vos_w60 vos_w80
.endc
.end
