* receiver: lane 2 from its pad to the slicer inputs

.subckt receiver pad n1p n1n n3p n3n refsel r5 r4 r3 r2 r1 r0 cal a2 a1 a0 b2 b1 b0
+ sp sn ap an cp cn nbias pbias vcm pd vdd vss

* front end, with the high-pass loads of lanes 1 and 3 on its outputs
xfront pad sp sn r5 r4 r3 r2 r1 r0 refsel nbias pd vdd vss frontend
xload1 sp sn l1p l1n vcm vss hpf
xload3 sp sn l3p l3n vcm vss hpf

* canceller and equaliser
xxtc sp sn n1p n1n n3p n3n ap an a2 a1 a0 b2 b1 b0 nbias pbias vcm pd vdd vss xtc
* the adder's main path inverts, so the equaliser takes its outputs crossed
xctle an ap cp cn nbias cal pd vdd vss ctle2

.ends receiver
