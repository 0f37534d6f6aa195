* lna ports bench: four 50 ohm ports through DC blocks, both modes
*----------------------------------------------------------------------
* Every signal pin meets a 10 nF block and then a 50 ohm port to ground,
* as a balun with a grounded centre tap would load it (ports 1 to 4 on
* inp, inn, outp and outn). The four-port sweep runs 100 points a decade
* from 10 MHz to 20.4 GHz (grid.txt), and again at exactly 1 GHz
* (at_1g.txt). Port resistors are noiseless in a noise run, so the
* noise at the outputs (noise_1g.txt) is the block's own. Each block has
* 1 Tohm across it; the last runs short those, as with no blocks at all
* (nb_*.txt).

VDD   vdd 0 {vdd}
XBIAS ibn vcn vdd 0 cgm_bias
XLNA  inp inn outp outn ibn vcn vdd 0 lna

* blocks
CBIP  inp pip 10n
CBIN  inn pin 10n
CBOP  outp pop 10n
CBON  outn pon 10n
RBIP  inp pip 1e12
RBIN  inn pin 1e12
RBOP  outp pop 1e12
RBON  outn pon 1e12

* ports
VP1   pip 0 dc 0 ac 1 portnum 1 z0 50
VP2   pin 0 dc 0 ac 0 portnum 2 z0 50
VP3   pop 0 dc 0 ac 0 portnum 3 z0 50
VP4   pon 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
set width=400

* four ports
sp dec 100 10meg 20.5g 0
wrdata grid.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1 1g 1g 0
wrdata at_1g.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* the block's own noise at the outputs
noise v(pop,pon) VP1 lin 1 1g 1g
wrdata noise_1g.txt onoise_spectrum

* without blocks
alter RBIP = 1e-3
alter RBIN = 1e-3
alter RBOP = 1e-3
alter RBON = 1e-3
op
print v(inp) v(xlna.o1p) v(outp) > nb_nodes.txt
let nb_idd = -i(vdd)
print nb_idd > nb_supply.txt
sp lin 1 1g 1g 0
wrdata nb_at_1g.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
