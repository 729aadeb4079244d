* Comparator group under the trim procedure, on the converter's front end

* INCLUDE
.include comparator_front.sp

* PROBE
.save v(DECISION) v(CLKC) v(CLK) v(xgroup.outp)
