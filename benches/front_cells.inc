* start states of the other cells of the front that the split and path-B decks
* share: left to the operating point, some of
* them sat at the metastable point, and which ones depended on the solver, which
* moved path A by up to 5 ps in a sample. the column's other cells hold 1, whose
* leakage pulls BLB, the worst case for the split, and the selected row's other
* cells hold 0 like cell 0
* one node a cell, the other follows through the cell: with both nodes set the
* operating point at ss_cold took 1.23 s against 0.74 s (split deck, nominal)
.ic v(xdut.xfront.xcol.xcell1.q)={vdd} v(xdut.xfront.xcol.xcell2.q)={vdd} v(xdut.xfront.xcol.xcell3.q)={vdd} v(xdut.xfront.xcol.xcell4.q)={vdd} v(xdut.xfront.xcol.xcell5.q)={vdd}
.ic v(xdut.xfront.xcol.xcell6.q)={vdd} v(xdut.xfront.xcol.xcell7.q)={vdd} v(xdut.xfront.xcol.xcell8.q)={vdd} v(xdut.xfront.xcol.xcell9.q)={vdd} v(xdut.xfront.xcol.xcell10.q)={vdd}
.ic v(xdut.xfront.xcol.xcell11.q)={vdd} v(xdut.xfront.xcol.xcell12.q)={vdd} v(xdut.xfront.xcol.xcell13.q)={vdd} v(xdut.xfront.xcol.xcell14.q)={vdd} v(xdut.xfront.xcol.xcell15.q)={vdd}
.ic v(xdut.xfront.xrowcell0.q)=0 v(xdut.xfront.xrowcell1.q)=0 v(xdut.xfront.xrowcell2.q)=0 v(xdut.xfront.xrowcell3.q)=0 v(xdut.xfront.xrowcell4.q)=0
.ic v(xdut.xfront.xrowcell5.q)=0 v(xdut.xfront.xrowcell6.q)=0 v(xdut.xfront.xrowcell7.q)=0 v(xdut.xfront.xrowcell8.q)=0 v(xdut.xfront.xrowcell9.q)=0
.ic v(xdut.xfront.xrowcell10.q)=0 v(xdut.xfront.xrowcell11.q)=0 v(xdut.xfront.xrowcell12.q)=0 v(xdut.xfront.xrowcell13.q)=0 v(xdut.xfront.xrowcell14.q)=0
