low range bandwidth at zero and at full-scale dc photocurrent, common-source core at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8
vrng rng 0 1.8

* photodiode
cpd in 0 200f
iph 0 in dc 0 ac 1 sin(0 0 1g)

* core
xmn out in 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15
xmp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5
cload out 0 50f

* load bias, gate filtered to vdd
xmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
rref bias 0 1k
rfilter bias gate 50k
cfilter gate vdd 2p

* feedback, switch at the end facing the input
rf in out 1k
xsw in rng branch 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15
rbranch branch out 285

.control
set num_threads=1
op
let out = v(out)
let gm = 1k*@m.xmn.msky130_fd_pr__nfet_01v8[gm]
let margin = v(out) - @m.xmn.msky130_fd_pr__nfet_01v8[vdsat]
set out_zero = "$&out"
echo "gm_zero_ms = $&gm"
echo "saturation_margin_zero_v = $&margin"
ac dec 100 1meg 100g
let z = db(v(out))
meas ac zt_low_dbohm find z at=10meg
let level = zt_low_dbohm - 3
meas ac bw_low_zero_hz when z=level fall=1
set bw_zero = "$&bw_low_zero_hz"
set zt_zero = "$&zt_low_dbohm"

* full-scale dc photocurrent, 0.15 V over the measured transimpedance
let current = 0.15/10^(zt_low_dbohm/20)
let current_ma = 1k*current
echo "photocurrent_ma = $&current_ma"
echo "photocurrent_hand_ma = 0.6"
alter @iph[dc] = current
op
let shift = $out_zero - v(out)
let gm = 1k*@m.xmn.msky130_fd_pr__nfet_01v8[gm]
let margin = v(out) - @m.xmn.msky130_fd_pr__nfet_01v8[vdsat]
echo "output_shift_v = $&shift"
echo "output_shift_hand_v = 0.15"
echo "gm_full_ms = $&gm"
echo "saturation_margin_full_v = $&margin"
ac dec 100 1meg 100g
let z = db(v(out))
meas ac zt_low_full_dbohm find z at=10meg
let level = zt_low_full_dbohm - 3
meas ac bw_low_full_hz when z=level fall=1
let bw = $bw_zero/1g
echo "bw_low_zero_ghz = $&bw"
let bw = bw_low_full_hz/1g
echo "bw_low_full_ghz = $&bw"

* second simulation at zero photocurrent: a 1 uA sine at the bandwidth
* found above, whose output amplitude over its eighth period should lie
* 3 dB below the 10 MHz transimpedance
alter @iph[dc] = 0
alter @iph[sin] = [ 0 1u $bw_zero ]
let period = 1/$bw_zero
let step = period/200
let start = 7*period
let stop = 8*period
set start = "$&start"
set stop = "$&stop"
tran $&step $&stop
meas tran top max v(out) from=$start to=$stop
meas tran bottom min v(out) from=$start to=$stop
let zt = db((top - bottom)/2/1u)
let expected = $zt_zero - 3
echo "zt_at_bw_tran_dbohm = $&zt"
echo "zt_at_bw_expected_dbohm = $&expected"
.endc
.end
