* a capacitor whose value cannot be read
.subckt fold_core f0p vss
C0 f0p vss tenf
.ends
