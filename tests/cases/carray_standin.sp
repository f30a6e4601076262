* stand-ins with known capacitors for the carray bench. carray_1x1 has its
* second group 0.4 % above the first (1.2048 pF against 1.2 pF), carray_1x2
* its second group 0.3 % below twice the first (1.1964 pF against 2 x 600 fF).
* A parasitic to SUB on a top plate must not count, because SUB is at 0 V
* and the bench reads the bottom plate's current.
.subckt carray_1x1 TOP1 BOTTOM1 TOP2 BOTTOM2 SUB
c1 TOP1 BOTTOM1 1.2p
c2 TOP2 BOTTOM2 1.2048p
cparasitic TOP2 SUB 60f
.ends carray_1x1

.subckt carray_1x2 TOP1 BOTTOM1 TOP2 BOTTOM2 SUB
c1 TOP1 BOTTOM1 600f
c2 TOP2 BOTTOM2 1.1964p
cparasitic TOP1 SUB 30f
.ends carray_1x2
