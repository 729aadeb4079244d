* Known currents through the adc_current measures

* PARAMETERS
.param current_from=10n
.param current_to=90n

* FORCE
* 1 mA flows from VREFP to VREFN, 0.5 mA from VDDA to ground and 0.2 mA into VCM.
Vvdda vdda 0 1.8
Rvdda vdda 0 3.6k
Vvrefp vrefp 0 1.4
Vvrefn vrefn 0 0.4
Rref vrefp vrefn 1k
Vvcm vcm 0 0.9
Ivcm 0 vcm 0.2m

.include ../../bench/current_measures.sp

.tran 1n 100n
.end
