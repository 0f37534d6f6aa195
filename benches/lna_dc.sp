* lna dc bench: supply current, headroom and gm RL of each stage
*----------------------------------------------------------------------
* The core block and its reference at the corner's supply, every signal
* pin through a 10 nF block to 50 ohm, as from a balun with a grounded
* centre tap. The operating point of every device goes to ops.txt and
* the node voltages to nodes.txt for the post script.

VDD   vdd 0 {vdd}
XBIAS ibn vcn vdd 0 cgm_bias
XLNA  inp inn outp outn ibn vcn vdd 0 lna

* signal pins
CIP   inp sip 10n
RIP   sip 0 50
CIN   inn sin 10n
RIN   sin 0 50
COP   outp sop 10n
ROP   sop 0 50
CON   outn son 10n
RON   son 0 50

.control
set num_threads=1
set width=400
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
show n : ids vds vdss gm > ops.txt
print v(vdd) v(inp) v(outp) v(outn) v(ibn) v(vcn) > nodes.txt
.endc
.end
