* Mayarc supply and reference current at 12.5 MS/s

* INCLUDE
.include converter.sp
.include current_measures.sp

* PARAMETERS
* Seven whole conversions, from the edge that starts conversion 1 to the one that ends conversion 7
.param current_from=84n
.param current_to=644n

* FORCE
* The eight DC inputs of adc_dc, one a conversion, each changed while the previous one is decided
Vvd vd 0 pwl(0 -0.95 60n -0.95 61n -0.678571 140n -0.678571 141n -0.407143 220n -0.407143
+ 221n -0.135714 300n -0.135714 301n 0.135714 380n 0.135714 381n 0.407143 460n 0.407143
+ 461n 0.678571 540n 0.678571 541n 0.95)

* PROBE
.save i(vvdda) i(vvrefp) i(vvrefn) i(vvcm)

.tran 20p 650n
.end
