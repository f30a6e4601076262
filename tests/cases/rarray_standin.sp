* stand-ins with known groups for the resistor array bench, unit by unit:
* the second group over the first against the drawn ratio is
* 2010 / 2000 = 1.005 (+0.5 %) for rarray_1x1, 4010 / (4 x 1000) = 1.0025
* (+0.25 %) for rarray_1x4, and (996 / 4) / (0.25 x 1000) = 0.996 (-0.4 %)
* for rarray_4x1_parallel
.param vdd=1.8

.subckt rarray_1x1 A T1 B SUB
r1 A n1 1000
r2 n1 T1 1000
r3 T1 n2 1005
r4 n2 B 1005
.ends rarray_1x1

.subckt rarray_1x4 A T1 B SUB
r1 A T1 1000
r2 T1 n1 1002.5
r3 n1 n2 1002.5
r4 n2 n3 1002.5
r5 n3 B 1002.5
.ends rarray_1x4

.subckt rarray_4x1_parallel A T1 B SUB
r1 A T1 1000
r2 T1 B 996
r3 T1 B 996
r4 T1 B 996
r5 T1 B 996
.ends rarray_4x1_parallel
