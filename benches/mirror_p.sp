pmos mirror ratio, input at the unit current, output held at the input voltage
.param iunit=10u ratio=4
.csparam iunit={iunit}
.csparam ratio={ratio}

vsupply vdd 0 {vdd}
iref in 0 {iunit}
xmirror in out vdd vdd mirror_p_1x4

* output held at the input voltage
ehold hold vdd in vdd 1
vsense out hold 0

.control
op
let deviation = (i(vsense) / (ratio * iunit) - 1) * 100
let error = abs(deviation)
echo "ratio_err_pct = $&error"
echo "ratio_dev_pct = $&deviation"
echo "vin_v = $&v(in)"
.endc
.end
