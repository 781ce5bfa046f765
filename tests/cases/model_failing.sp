model_failing: a deck whose device has no subcircuit, so ngspice stops
Vdd vdd 0 1.8
Xmissing vdd 0 no_such_cell
.control
op
echo "cs_pf = 3"
.endc
.end
