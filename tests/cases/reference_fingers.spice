* reference_fingers.spice: cgm_bias as an rc extraction writes it, finger by finger
* The subcircuit before it holds a device that matches none of cgm_bias's.
.subckt rppd_unit a b vss
X0 a mid vss rppd w=1u l=31.5u b=0
X1 mid b vss rppd w=1u l=31.5u b=0
X2 a a mid vss sg13_lv_nmos w=1u l=0.13u
.ends rppd_unit

.subckt cgm_bias ibn vcn vdd vss
* pmos mirror, XP2's second finger and XP4's third with drain and source swapped
X0 n1__label3xt4 pg__x7 vdd__a vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X1 vdd__b pg__x8 n1__label3xt5 vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X2 pg__x1 pg__x7 vdd__a vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X3 vdd__c pg__x2 pg__x3 vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X4 vcn__a pg__x4 vdd__c vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X5 vcn__b pg__x5 vdd__d vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X6 ibn__a pg__x6 vdd__d vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X7 ibn__b pg__x6 vdd__e vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X8 vdd__e pg__x7 ibn__c vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X9 ibn__c pg__x8 vdd__f vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
* pmos dummies, every terminal on vdd
X10 vdd__a vdd__g vdd__b vdd sg13_lv_pmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=1u pre_layout=0
X11 vdd vdd vdd vdd sg13_lv_pmos w=2.5u l=1u pre_layout=0

* core nmos
X12 n1__label3xt6 vcn__c x1__a vss__a sg13_lv_nmos w=2.5u l=0.13u pre_layout=0
X13 x1__b n1__label3xt7 vss__b vss__a sg13_lv_nmos w=1.25u l=0.13u pre_layout=0
X14 x2__a vcn__d pg__x9 vss__a sg13_lv_nmos w=5u l=0.13u pre_layout=0
X15 pg__x10 vcn__d x2__b vss__a sg13_lv_nmos w=5u l=0.13u pre_layout=0
X16 x2__a n1__label3xt8 s2__a vss__a sg13_lv_nmos w=2.5u l=0.13u pre_layout=0
X17 s2__b n1__label3xt9
+ x2__b vss__a sg13_lv_nmos w = 2.5u l=0.13u pre_layout=0
X18 vss__c vss__d vss__e vss__a sg13_lv_nmos w=2.5u l=0.13u pre_layout=0

* cascode gate and start-up
X19 vcn__e vcn__f r3__a vss__a sg13_lv_nmos w=2.5u l=0.13u pre_layout=0
X20 pg__x11 st__a vss__f vss__a sg13_lv_nmos w=1u l=0.13u pre_layout=0
X21 st__b vss__g vdd__h vdd sg13_lv_pmos w=0.15u l=40u pre_layout=0
X22 vss__h vcn__g st__c vss__a sg13_lv_nmos w=1u l=0.13u pre_layout=0

* resistors and wiring
X23 s2__c vss__i vss rppd w=1u l=21.01u b=0
X24 r3__b vss__j vss rppd_unit
R0 s2__a s2__b 0.8
R1 s2__b s2__c 1.2
R2 vdd__a vdd 0.1
C0 n1__label3xt4 vss 1.5f
C1 pg__x1 VDD__b 2.2f
.ends cgm_bias
