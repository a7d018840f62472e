* Ring pair with a capacitor line that has no value
.subckt ring_pair ctrlp ctrln tp0 tpb0 vdd vss
C0 tp0 vss 2e-15
C1 tp0 tpb0
.ends ring_pair
