* cascmirror characterisation: ratio, output resistance and headroom
*----------------------------------------------------------------------
* Written by farpaircells.benches.cascmirror_deck from the test cells of
* farpaircells.cells.cascmirror (make benches). Edit the generator.
*
* Each mirror takes a current per reference unit, 25 uA for nmos from a
* source on vdd and 10 uA for pmos into a source to ground. Its cascode gate
* sits on a diode of 1/6 of the reference width that carries the same
* current, as the bias reference will drive it. Every output hangs on one
* source for each flavour through a zero-volt ammeter, and its voltage is
* counted from the mirror's own rail (ground for nmos, vdd for pmos). The
* ratio error and the output resistance are read at the nominal output
* voltage. A sweep of that source from 0 V up to the nominal voltage gives
* the least output voltage from which the output current stays within
* 1 % of its value at the nominal voltage.

.param vnom=0.6

VDD   vdd 0 {vdd}
VOUTN outn 0 {vnom} ac 1
VOUTP vdd outp {vnom} ac 1

* cascmirror_n2to2_w2p5_l1: 1:1, 2 reference unit(s)
XCn2to2 rn2to2 on2to2 bn2to2 0 cascmirror_n2to2_w2p5_l1
IRn2to2 vdd rn2to2 50u
XBn2to2 bn2to2 bn2to2 0 0 sg13_lv_nmos w=1.667u l=1u ng=1
IBn2to2 vdd bn2to2 50u
VMn2to2 outn on2to2 0

* cascmirror_n1to4_w2p5_l0p5: 1:4, 1 reference unit(s)
XCn1to4 rn1to4 on1to4 bn1to4 0 cascmirror_n1to4_w2p5_l0p5
IRn1to4 vdd rn1to4 25u
XBn1to4 bn1to4 bn1to4 0 0 sg13_lv_nmos w=0.8333u l=0.5u ng=1
IBn1to4 vdd bn1to4 25u
VMn1to4 outn on1to4 0

* cascmirror_n2to16_w2p5_l0p5: 1:8, 2 reference unit(s)
XCn2to16 rn2to16 on2to16 bn2to16 0 cascmirror_n2to16_w2p5_l0p5
IRn2to16 vdd rn2to16 50u
XBn2to16 bn2to16 bn2to16 0 0 sg13_lv_nmos w=1.667u l=0.5u ng=1
IBn2to16 vdd bn2to16 50u
VMn2to16 outn on2to16 0

* cascmirror_p2to2_w2p5_l1: 1:1, 2 reference unit(s)
XCp2to2 rp2to2 op2to2 bp2to2 vdd cascmirror_p2to2_w2p5_l1
IRp2to2 rp2to2 0 20u
XBp2to2 bp2to2 bp2to2 vdd vdd sg13_lv_pmos w=1.667u l=1u ng=1
IBp2to2 bp2to2 0 20u
VMp2to2 op2to2 outp 0

* cascmirror_p1to4_w2p5_l0p5: 1:4, 1 reference unit(s)
XCp1to4 rp1to4 op1to4 bp1to4 vdd cascmirror_p1to4_w2p5_l0p5
IRp1to4 rp1to4 0 10u
XBp1to4 bp1to4 bp1to4 vdd vdd sg13_lv_pmos w=0.8333u l=0.5u ng=1
IBp1to4 bp1to4 0 10u
VMp1to4 op1to4 outp 0

* cascmirror_p2to8_w2p5_l0p5: 1:4, 2 reference unit(s)
XCp2to8 rp2to8 op2to8 bp2to8 vdd cascmirror_p2to8_w2p5_l0p5
IRp2to8 rp2to8 0 20u
XBp2to8 bp2to8 bp2to8 vdd vdd sg13_lv_pmos w=1.667u l=0.5u ng=1
IBp2to8 bp2to8 0 20u
VMp2to8 op2to8 outp 0

.control
set num_threads=1

* ratio at the nominal output
op
let ratio_n2to2 = i(vmn2to2) / 5e-05
let err_n2to2 = abs(ratio_n2to2 - 1) * 100
print ratio_n2to2 err_n2to2
let ratio_n1to4 = i(vmn1to4) / 0.0001
let err_n1to4 = abs(ratio_n1to4 - 1) * 100
print ratio_n1to4 err_n1to4
let ratio_n2to16 = i(vmn2to16) / 0.0004
let err_n2to16 = abs(ratio_n2to16 - 1) * 100
print ratio_n2to16 err_n2to16
let ratio_p2to2 = i(vmp2to2) / 2e-05
let err_p2to2 = abs(ratio_p2to2 - 1) * 100
print ratio_p2to2 err_p2to2
let ratio_p1to4 = i(vmp1to4) / 4e-05
let err_p1to4 = abs(ratio_p1to4 - 1) * 100
print ratio_p1to4 err_p1to4
let ratio_p2to8 = i(vmp2to8) / 8e-05
let err_p2to8 = abs(ratio_p2to8 - 1) * 100
print ratio_p2to8 err_p2to8

* output resistance at the nominal output, kohm
ac lin 1 1k 1k
let rout_n2to2 = 1 / (abs(real(i(vmn2to2))) + 1e-15) / 1e3
print rout_n2to2
let rout_n1to4 = 1 / (abs(real(i(vmn1to4))) + 1e-15) / 1e3
print rout_n1to4
let rout_n2to16 = 1 / (abs(real(i(vmn2to16))) + 1e-15) / 1e3
print rout_n2to16
let rout_p2to2 = 1 / (abs(real(i(vmp2to2))) + 1e-15) / 1e3
print rout_p2to2
let rout_p1to4 = 1 / (abs(real(i(vmp1to4))) + 1e-15) / 1e3
print rout_p1to4
let rout_p2to8 = 1 / (abs(real(i(vmp2to8))) + 1e-15) / 1e3
print rout_p2to8

* least output voltage inside the window, nmos
dc VOUTN 0 0.6 0.005
let v = v(outn)
let k = length(v) - 1
let e = abs(i(vmn2to2) / (i(vmn2to2)[k] + 1e-15) - 1) * 100
let vmin_n2to2 = v[k]
if e[k] <= 1
  while k > 0
    if e[k - 1] > 1
      break
    end
    let k = k - 1
  end
  let vmin_n2to2 = v[0]
  if k > 0
    let vmin_n2to2 = v[k - 1] + (e[k - 1] - 1) / (e[k - 1] - e[k]) * (v[k] - v[k - 1])
  end
end
print vmin_n2to2
let k = length(v) - 1
let e = abs(i(vmn1to4) / (i(vmn1to4)[k] + 1e-15) - 1) * 100
let vmin_n1to4 = v[k]
if e[k] <= 1
  while k > 0
    if e[k - 1] > 1
      break
    end
    let k = k - 1
  end
  let vmin_n1to4 = v[0]
  if k > 0
    let vmin_n1to4 = v[k - 1] + (e[k - 1] - 1) / (e[k - 1] - e[k]) * (v[k] - v[k - 1])
  end
end
print vmin_n1to4
let k = length(v) - 1
let e = abs(i(vmn2to16) / (i(vmn2to16)[k] + 1e-15) - 1) * 100
let vmin_n2to16 = v[k]
if e[k] <= 1
  while k > 0
    if e[k - 1] > 1
      break
    end
    let k = k - 1
  end
  let vmin_n2to16 = v[0]
  if k > 0
    let vmin_n2to16 = v[k - 1] + (e[k - 1] - 1) / (e[k - 1] - e[k]) * (v[k] - v[k - 1])
  end
end
print vmin_n2to16

* least output voltage inside the window, pmos
dc VOUTP 0 0.6 0.005
let v = v(vdd) - v(outp)
let k = length(v) - 1
let e = abs(i(vmp2to2) / (i(vmp2to2)[k] + 1e-15) - 1) * 100
let vmin_p2to2 = v[k]
if e[k] <= 1
  while k > 0
    if e[k - 1] > 1
      break
    end
    let k = k - 1
  end
  let vmin_p2to2 = v[0]
  if k > 0
    let vmin_p2to2 = v[k - 1] + (e[k - 1] - 1) / (e[k - 1] - e[k]) * (v[k] - v[k - 1])
  end
end
print vmin_p2to2
let k = length(v) - 1
let e = abs(i(vmp1to4) / (i(vmp1to4)[k] + 1e-15) - 1) * 100
let vmin_p1to4 = v[k]
if e[k] <= 1
  while k > 0
    if e[k - 1] > 1
      break
    end
    let k = k - 1
  end
  let vmin_p1to4 = v[0]
  if k > 0
    let vmin_p1to4 = v[k - 1] + (e[k - 1] - 1) / (e[k - 1] - e[k]) * (v[k] - v[k - 1])
  end
end
print vmin_p1to4
let k = length(v) - 1
let e = abs(i(vmp2to8) / (i(vmp2to8)[k] + 1e-15) - 1) * 100
let vmin_p2to8 = v[k]
if e[k] <= 1
  while k > 0
    if e[k - 1] > 1
      break
    end
    let k = k - 1
  end
  let vmin_p2to8 = v[0]
  if k > 0
    let vmin_p2to8 = v[k - 1] + (e[k - 1] - 1) / (e[k - 1] - e[k]) * (v[k] - v[k - 1])
  end
end
print vmin_p2to8
.endc
.end
