* zuna-tally characteriser: delay, slew and internal energy of $cell at $corner
* One instance per timing arc, each with its own supply; the switching inputs
* of all arcs share the stimulus node. Every point of the table is one
* transient in the control loop below (the stimulus and the loads are altered).
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
Vhi hi 0 $vdd
Vstim stim 0 PWL(0 0 1n 0)
$instances
.control
set noaskquit
$points
.endc
.end
