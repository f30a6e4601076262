nmos common-centroid pair offset, tail current drawn from the common source, drains held at the common mode
.param itail=40u headroom=0.3 probe=1m
.param vcm={vdd-headroom}
.csparam itail={itail}
.csparam vcm={vcm}
.csparam probe={probe}

vsupply vdd 0 {vdd}

* The common mode is 0.3 V below vdd and the drains sit at it, so Vds = Vgs
* keeps both sides saturated whatever their threshold.
vga ga 0 {vcm}
vdrain drain 0 {vcm}

* one row, ABBA then BAAB
itailrow srow 0 {itail}
vgbrow gbrow 0 {vcm}
vsensearow drain darow 0
vsensebrow drain dbrow 0
xrow darow dbrow ga gbrow srow 0 ccpair_n_one_row

* two rows, ABBA over BAAB
itailtwo stwo 0 {itail}
vgbtwo gbtwo 0 {vcm}
vsenseatwo drain datwo 0
vsensebtwo drain dbtwo 0
xtwo datwo dbtwo ga gbtwo stwo 0 ccpair_n_two_rows

.control
* The offset is V(GA) minus V(GB) at equal drain currents.
* The vectors are made before the first op, so that they stay in the const
* plot and keep their values across the operating points of the steps.
let first = 1
let xrow = vcm - probe
let xoldrow = vcm
let foldrow = 0
let frow = 0
let steprow = 0
let gmrow = 0
let xtwo = vcm - probe
let xoldtwo = vcm
let foldtwo = 0
let ftwo = 0
let steptwo = 0
let gmtwo = 0

* imbalance at V(GB) = V(GA)
op
let foldrow = i(vsensearow) - i(vsensebrow)
let foldtwo = i(vsenseatwo) - i(vsensebtwo)

* secant steps on the GB sources
repeat 12
  alter vgbrow dc = xrow
  alter vgbtwo dc = xtwo
  op
  let frow = i(vsensearow) - i(vsensebrow)
  let ftwo = i(vsenseatwo) - i(vsensebtwo)
  if first eq 1
    let gmrow = (frow - foldrow) / (xrow - xoldrow)
    let gmtwo = (ftwo - foldtwo) / (xtwo - xoldtwo)
    let first = 0
  end
  let steprow = 0
  if frow ne foldrow
    let steprow = frow * (xrow - xoldrow) / (frow - foldrow)
  end
  let steptwo = 0
  if ftwo ne foldtwo
    let steptwo = ftwo * (xtwo - xoldtwo) / (ftwo - foldtwo)
  end
  let xoldrow = xrow
  let foldrow = frow
  let xrow = xrow - steprow
  let xoldtwo = xtwo
  let foldtwo = ftwo
  let xtwo = xtwo - steptwo
end

let gmrowabs = abs(gmrow) * 1e6
let gmtwoabs = abs(gmtwo) * 1e6
echo "gm_one_row_us = $&gmrowabs"
echo "gm_two_rows_us = $&gmtwoabs"
echo "source_one_row_v = $&v(srow)"
echo "source_two_rows_v = $&v(stwo)"

* A pair whose imbalance at the last op, over the transconductance of the
* first step, is not below 10 nV, or whose drains do not carry the tail
* current within 1 %, ends the run without offsets and with a non-zero exit.
let unsettled = (abs(frow) gt 10n * abs(gmrow)) + (abs(ftwo) gt 10n * abs(gmtwo))
let unsettled = unsettled + (abs((i(vsensearow) + i(vsensebrow)) / itail - 1) gt 0.01)
let unsettled = unsettled + (abs((i(vsenseatwo) + i(vsensebtwo)) / itail - 1) gt 0.01)
if unsettled gt 0
  echo "pair balance not found"
  quit 1
end

let offsetrow = (vcm - xrow) * 1e3
let offsetrowabs = abs(vcm - xrow) * 1e6
let offsettwoabs = abs(vcm - xtwo) * 1e6
* Only the one-row pair prints the signed offset for the mismatch row. Random
* mismatch depends on gate area, which both pairs share, not on placement.
echo "offset_abs_uv = $&offsetrowabs"
echo "offset_abs_uv = $&offsettwoabs"
echo "offset_mv = $&offsetrow"
.endc
.end
