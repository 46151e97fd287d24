.. ---------------------------------------------------------------------------
.. layout_mos_offset.rst    generated MOS placed off its diffusion
.. ---------------------------------------------------------------------------

Generated MOS placed off its diffusion
======================================

The first draw of fold_core (``make layout``, then ``signoff run
signoff/fold_core.toml --only drc,lvs,pex``) failed DRC in both decks, with
24 difftap.3, 80 m1.2 and 225 li.3 markers in KLayout and over 2,000
diffusion, poly and metal 1 spacing markers in Magic, all along the tap
strips. LVS counted 64 nfet_01v8 against 56, with eight dummy units whose
gates sat on vss and whose sides were open.

Cause
   The kit's MOS generator centres a device on its outline. With gate
   contacts on one side only (the tails, the end pairs and the A units have
   them on top, the B units and the dummies below), the diffusion lies
   0.155 um off the origin. The tails came 0.145 um from their tap strip,
   and the dummies' tie block stopped short of their source and drain
   strips, so they were not shorted.

Fix
   The script records the offset of each generated MOS (0.155 um times the
   top contacts less the bottom ones) and places every MOS by its diffusion
   centre. The next run gave the right device count and left only the
   metal 3 faults of layout_metal3_vias.
