nmos mirror ratio, input at the unit current, output held at the input voltage
.param iunit=20u ratio=4
.csparam iunit={iunit}
.csparam ratio={ratio}

vsupply vdd 0 {vdd}
iref vdd in {iunit}
xmirror in out 0 0 mirror_n_1x4

* output held at the input voltage
ehold hold 0 in 0 1
vsense hold out 0

.control
op
let deviation = (i(vsense) / (ratio * iunit) - 1) * 100
let error = abs(deviation)
echo "ratio_err_pct = $&error"
echo "ratio_dev_pct = $&deviation"
echo "vin_v = $&v(in)"
.endc
.end
