* balance_pair.spice: hand-written pair wiring in the form of Magic's rc netlist
* Nets split into NET__* pieces, a continuation line and mixed suffixes.
* dp-gp 1.00 fF, dn-gn 0.96 fF, dp-gn 0.30 fF, dn-gp 0.33 fF
.subckt other dp dn gp gn tail vss
C1 dp gp 5f
.ends other
.subckt pair dp dn gp gn tail vss
X1 dp__a1 gp__b1 tail__c1 vss sg13_lv_nmos w=2u l=0.13u
Rw1 dp dp__a1 9.5
C1 dp__a1 gp__b1 0.6f
C2 gp dp__a2 4e-16
C3 dn__a1 gn 0.96fF
C4 dp gn__b2
+ 0.3f
C5 dn__a3 gp__b4 0.00033p
C6 dp__a1 dp 2f
C7 dp tail__c2 1.5f
C8 gn vss 0.2f
.ends pair
