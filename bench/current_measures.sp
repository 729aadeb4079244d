* Average supply and reference currents over whole conversions

* Each source's average is taken on its own and summed as magnitudes, so that VREFN
* absorbing what VREFP delivers cannot cancel it.
.meas tran vdda_avg avg i(vvdda) from={current_from} to={current_to}
.meas tran vrefp_avg avg i(vvrefp) from={current_from} to={current_to}
.meas tran vrefn_avg avg i(vvrefn) from={current_from} to={current_to}
.meas tran vcm_avg avg i(vvcm) from={current_from} to={current_to}
.meas tran vdda_ua param='abs(vdda_avg)*1e6'
.meas tran vrefp_ua param='abs(vrefp_avg)*1e6'
.meas tran vrefn_ua param='abs(vrefn_avg)*1e6'
.meas tran vcm_ua param='abs(vcm_avg)*1e6'
.meas tran current_ua param='vdda_ua+vrefp_ua+vrefn_ua+vcm_ua'
