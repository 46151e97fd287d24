* extracted-style netlist with one net of each group
.subckt fold_core f0p f14n f1p a3p t0s0 vss
C0 f0p vss 10f
C1 f0p f14n 2f
C2 f14n vss 3e-15
C3 f1p vss 1.5f
C4 a3p f0p 500a
C5 t0s0 vss 4f
.ends
