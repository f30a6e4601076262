resistor array ratios, a DC current forced from A to B with B at half the supply and SUB at 0 V
.param itest=10u
.options reltol=1e-6 vntol=1e-12

* the common end, where a TIA's feedback resistor sits near its bias
vmid mid 0 {vdd/2}

* groups {2 2} in series, drawn ratio 1
isquare 0 asquare {itest}
xsquare asquare tsquare mid 0 rarray_1x1

* groups {1 4} in series, drawn ratio 4
iseries 0 aseries {itest}
xseries aseries tseries mid 0 rarray_1x4

* groups {1 4} with the second in parallel, drawn ratio 1/4
iparallel 0 aparallel {itest}
xparallel aparallel tparallel mid 0 rarray_4x1_parallel

.control
op
* second group over first, against the drawn ratio
let square = ((v(tsquare) - v(mid)) / (v(asquare) - v(tsquare)) / 1 - 1) * 100
let series = ((v(tseries) - v(mid)) / (v(aseries) - v(tseries)) / 4 - 1) * 100
let parallel = ((v(tparallel) - v(mid)) / (v(aparallel) - v(tparallel)) / 0.25 - 1) * 100
let error = abs(square)
echo "ratio_err_pct = $&error"
let error = abs(series)
echo "ratio_err_pct = $&error"
let error = abs(parallel)
echo "ratio_err_pct = $&error"
echo "square_dev_pct = $&square"
echo "series_dev_pct = $&series"
echo "parallel_dev_pct = $&parallel"
* A statistic takes one value a sample, so the mismatch row gets the
* signed deviation of the largest magnitude.
let worst = square
if abs(series) > abs(worst)
  let worst = series
end
if abs(parallel) > abs(worst)
  let worst = parallel
end
echo "ratio_dev_pct = $&worst"
.endc
.end
