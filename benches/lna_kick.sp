* lna kick bench: common-mode ring-down through inductive centre taps
*----------------------------------------------------------------------
* Each signal pin meets a 10 nF block and 50 ohm to its side's centre
* tap. Both centre taps reach ground through an inductance, swept over
* 0.5 to 20 nH, and a 10 mV, 100 ps pulse at 1 ns in the input tap's
* return kicks the common mode. The mean of each pair of pins goes to
* kick_N.txt and the inductance of that run to kick_N_l.txt. At the
* default abstol of 1 pA the flow nodes of the rppd models stalled the
* first steps of some runs (timestep too small), so abstol is 100 pA.
* The internal step is held to 20 ps; on the extracted block it moves the
* printed figures by 1.2 % at most from a 10 ps step.

.param lcm=0.5n
.option abstol=1e-10

VDD   vdd 0 {vdd}
XBIAS ibn vcn vdd 0 cgm_bias
XLNA  inp inn outp outn ibn vcn vdd 0 lna

* input side
CBIP  inp pip 10n
CBIN  inn pin 10n
RSIP  pip tin 50
RSIN  pin tin 50
LTIN  tin kin {lcm}
VKICK kin 0 dc 0 pulse(0 10m 1n 20p 20p 100p)

* output side
CBOP  outp pop 10n
CBON  outn pon 10n
RSOP  pop tout 50
RSON  pon tout 50
LTOUT tout 0 {lcm}

.control
set num_threads=1
set width=400
compose values values 0.5n 1n 2n 5n 10n 20n
let k = 0
while k < length(values)
  let now = values[k]
  alterparam lcm = $&now
  reset
  tran 5p 41n 0 20p
  let cm_out = (v(outp) + v(outn)) / 2
  let cm_in = (v(inp) + v(inn)) / 2
  set n = "$&k"
  wrdata kick_{$n}.txt cm_out cm_in
  print @ltin[inductance] @ltout[inductance] > kick_{$n}_l.txt
  let k = k + 1
end
.endc
.end
