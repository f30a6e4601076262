* stand-ins with a known ratio for the mirror benches: the input is a 10 kohm
* resistor and the output a transconductance of 0.42 mS on the input voltage,
* so the output carries 4.2 units of the input current (+5 % against 1:4)
.param vdd=1.8

.subckt mirror_n_1x4 IN OUT S B
rin IN S 10k
gout OUT S IN S 0.42m
.ends mirror_n_1x4

.subckt mirror_p_1x4 IN OUT S B
rin S IN 10k
gout S OUT S IN 0.42m
.ends mirror_p_1x4
