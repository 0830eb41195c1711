transient overstress reader, two devices on extracted nets
* Written by hand for the transient overstress tests. It is never run, and the tstress_level,
* tstress_order and tstress_window rawfiles that go with it were written by hand too.
.include tstress_cell.spice

xdut ad f as ab bd c bs bb tstress_cell
.end
