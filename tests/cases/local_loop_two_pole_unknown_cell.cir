* a second instance of a cell that no netlist holds, which ngspice must refuse
xloop 0 two_pole
xother 0 no_such_cell
