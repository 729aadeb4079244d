* Routes between the drawn comparator, trim array, CLK1 generator and SR latch

* Each drawn cell's own wiring comes from its extracted netlist; these are the routes between
* them that no extraction holds. Placement: the trim array (26.8 x 33.5 um) mirrored above the
* comparator (19.3 x 25.6 um), whose OUTP and OUTN leave its top edge 5 um either side of the
* centre line, and the SR latch beside them; clk1_gen (30.7 x 17.4 um) to the comparator's left.
* Metal 2 at minimum width over field is about 0.1 fF/um with its fringe and neighbours.

.subckt comparator_wires OUTP OUTN CLK1 VSS
* 8 um across to the trim array's side pin, 3 um up, 10 um to the SR latch: about 21 um each
Cw_outp OUTP VSS 2.5f
Cw_outn OUTN VSS 2.5f
* 10 um from clk1_gen's output to the comparator's CLK1 bus, kept at the 6 fF estimated before
* drawing, which also covered the bus inside the comparator, for a slower CLK1 edge
Cw_clk1 CLK1 VSS 6f
.ends comparator_wires
