* zuna-tally characteriser: leakage of $cell at $corner, one instance per state
* with its own supply; one operating point.
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
Vhi hi 0 $vdd
$instances
.control
set noaskquit
op
$prints
.endc
.end
