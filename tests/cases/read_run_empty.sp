Read bench runner case, no simulation

.param vdd=1.2

* One element, since ngspice refuses an empty netlist
Rcase vcase 0 1k
Vcase vcase 0 1

* Print one figure, so that the runner has a line to pass on
.control
set num_threads=1
op
echo "case_figure = 1"
.endc
.end
