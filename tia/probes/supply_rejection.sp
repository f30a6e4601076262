supply rejection at 10 MHz of the inverter core and the common-source core at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8 ac 1

* inverter core
cpd1 in1 0 200f
iph1 0 in1 0
xmn1 out1 in1 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.15
xmp1 out1 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15
rf1 in1 out1 1k
cload1 out1 0 50f

* common-source core
cpd2 in2 0 200f
iph2 0 in2 0
xmn2 out2 in2 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15
xmp2 out2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5
rf2 in2 out2 1k
cload2 out2 0 50f

* load bias, gate filtered to vdd
xmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
rref bias 0 1k
rfilter bias gate 50k
cfilter gate vdd 2p

.control
set num_threads=1
op
let current = 1k*@m.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "core_current_inverter_ma = $&current"
let current = 1k*@m.xmn2.msky130_fd_pr__nfet_01v8[id]
echo "core_current_common_source_ma = $&current"

* inverter
let gmn = @m.xmn1.msky130_fd_pr__nfet_01v8[gm]
let gmp = @m.xmp1.msky130_fd_pr__pfet_01v8[gm]
let hand = -20*log10(gmp/(gmn + gmp))
set inverter_hand = "$&hand"

* common-source
* The reference passes 1/(1 + gm rref) of the ripple to its vsg, and the filter
* with the load's own gate capacitance passes 1/(1 + jwrc) of that.
let gmn = @m.xmn2.msky130_fd_pr__nfet_01v8[gm]
let gdsn = @m.xmn2.msky130_fd_pr__nfet_01v8[gds]
let gmp = @m.xmp2.msky130_fd_pr__pfet_01v8[gm]
let gdsp = @m.xmp2.msky130_fd_pr__pfet_01v8[gds]
let gate = 1/(1 + 1k*@m.xmr.msky130_fd_pr__pfet_01v8[gm])
let x = 2*pi*10meg*50k*(2p + @m.xmp2.msky130_fd_pr__pfet_01v8[cgg])
let real = gmp*gate/(1 + x^2) + gdsp
let imaginary = gmp*gate*x/(1 + x^2)
let hand = -20*log10(sqrt(real^2 + imaginary^2)/(gmn + gdsn + gdsp))
set common_source_hand = "$&hand"

ac lin 1 10meg 10meg
let inverter = -db(v(out1))
let common_source = -db(v(out2))
echo "psrr_inverter_db = $&inverter"
echo "psrr_inverter_hand_db = $inverter_hand"
echo "psrr_common_source_db = $&common_source"
echo "psrr_common_source_hand_db = $common_source_hand"
.endc
.end
