* rppdarray characterisation: DC resistance of each matched resistor
*----------------------------------------------------------------------
* Written by farpaircells.benches.rppdarray_deck from the test cells of
* farpaircells.cells.rppdarray (make benches). Edit the generator.
*
* Each resistor of a test cell has 0.1 V across it, from its first port
* to its second, which sits on a 0 V source that reads the current. The
* other resistor is driven the same way and vss is ground. Next to each
* cell, the same strings of the kit's rppd are written out as plain
* instances, which signoff leaves alone, so they give the resistance that
* the cell's subcircuit states at the corner being run. err is the larger
* distance of a and b from that reference, mm is a over b as a signed
* difference over their mean, and dev is their mean over the typical
* value stated in the cell's subcircuit. All three are in percent.

* rppdarray_r300: 1 in series, 2 in parallel, 300.0523 ohm stated
XR300 r300_a1 r300_a2 r300_b1 r300_b2 0 rppdarray_r300
VR300A1 r300_a1 0 0.1
VR300A2 r300_a2 0 0
VR300B1 r300_b1 0 0.1
VR300B2 r300_b2 0 0
XR300REF1 r300_ref1 r300_ref2 0 rppd w=2u l=4.36u b=0
XR300REF2 r300_ref1 r300_ref2 0 rppd w=2u l=4.36u b=0
VR300REF1 r300_ref1 0 0.1
VR300REF2 r300_ref2 0 0

* rppdarray_r150: 1 in series, 4 in parallel, 150.0262 ohm stated
XR150 r150_a1 r150_a2 r150_b1 r150_b2 0 rppdarray_r150
VR150A1 r150_a1 0 0.1
VR150A2 r150_a2 0 0
VR150B1 r150_b1 0 0.1
VR150B2 r150_b2 0 0
XR150REF1 r150_ref1 r150_ref2 0 rppd w=2u l=4.36u b=0
XR150REF2 r150_ref1 r150_ref2 0 rppd w=2u l=4.36u b=0
XR150REF3 r150_ref1 r150_ref2 0 rppd w=2u l=4.36u b=0
XR150REF4 r150_ref1 r150_ref2 0 rppd w=2u l=4.36u b=0
VR150REF1 r150_ref1 0 0.1
VR150REF2 r150_ref2 0 0

* rppdarray_r5k: 4 in series, 1 in parallel, 5000.4187 ohm stated
XR5K r5k_a1 r5k_a2 r5k_b1 r5k_b2 0 rppdarray_r5k
VR5KA1 r5k_a1 0 0.1
VR5KA2 r5k_a2 0 0
VR5KB1 r5k_b1 0 0.1
VR5KB2 r5k_b2 0 0
XR5KREF1 r5k_ref1 r5k_ref_1_1 0 rppd w=2u l=9.375u b=0
XR5KREF2 r5k_ref_1_1 r5k_ref_1_2 0 rppd w=2u l=9.375u b=0
XR5KREF3 r5k_ref_1_2 r5k_ref_1_3 0 rppd w=2u l=9.375u b=0
XR5KREF4 r5k_ref_1_3 r5k_ref2 0 rppd w=2u l=9.375u b=0
VR5KREF1 r5k_ref1 0 0.1
VR5KREF2 r5k_ref2 0 0

.control
set num_threads=1
op
let r_a_r300 = 0.1 / (abs(i(vr300a2)) + 1e-15)
let r_b_r300 = 0.1 / (abs(i(vr300b2)) + 1e-15)
let r_ref_r300 = 0.1 / (abs(i(vr300ref2)) + 1e-15)
let e_a_r300 = abs(r_a_r300 / r_ref_r300 - 1)
let e_b_r300 = abs(r_b_r300 / r_ref_r300 - 1)
let err_r300 = 50 * (e_a_r300 + e_b_r300 + abs(e_a_r300 - e_b_r300))
let mm_r300 = 200 * (r_a_r300 - r_b_r300) / (r_a_r300 + r_b_r300)
let dev_r300 = 100 * ((r_a_r300 + r_b_r300) / 2 / 300.0523 - 1)
print r_a_r300 r_b_r300 r_ref_r300
print err_r300 mm_r300 dev_r300
let r_a_r150 = 0.1 / (abs(i(vr150a2)) + 1e-15)
let r_b_r150 = 0.1 / (abs(i(vr150b2)) + 1e-15)
let r_ref_r150 = 0.1 / (abs(i(vr150ref2)) + 1e-15)
let e_a_r150 = abs(r_a_r150 / r_ref_r150 - 1)
let e_b_r150 = abs(r_b_r150 / r_ref_r150 - 1)
let err_r150 = 50 * (e_a_r150 + e_b_r150 + abs(e_a_r150 - e_b_r150))
let mm_r150 = 200 * (r_a_r150 - r_b_r150) / (r_a_r150 + r_b_r150)
let dev_r150 = 100 * ((r_a_r150 + r_b_r150) / 2 / 150.0262 - 1)
print r_a_r150 r_b_r150 r_ref_r150
print err_r150 mm_r150 dev_r150
let r_a_r5k = 0.1 / (abs(i(vr5ka2)) + 1e-15)
let r_b_r5k = 0.1 / (abs(i(vr5kb2)) + 1e-15)
let r_ref_r5k = 0.1 / (abs(i(vr5kref2)) + 1e-15)
let e_a_r5k = abs(r_a_r5k / r_ref_r5k - 1)
let e_b_r5k = abs(r_b_r5k / r_ref_r5k - 1)
let err_r5k = 50 * (e_a_r5k + e_b_r5k + abs(e_a_r5k - e_b_r5k))
let mm_r5k = 200 * (r_a_r5k - r_b_r5k) / (r_a_r5k + r_b_r5k)
let dev_r5k = 100 * ((r_a_r5k + r_b_r5k) / 2 / 5000.4187 - 1)
print r_a_r5k r_b_r5k r_ref_r5k
print err_r5k mm_r5k dev_r5k
.endc
.end
