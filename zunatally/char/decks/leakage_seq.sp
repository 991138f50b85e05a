* zuna-tally characteriser: leakage of the storage states of $cell at $corner.
* One instance per state with its own supply; a preamble stores the state,
* then the inputs are held and the supply current is read (one transient).
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
$instances
.control
set noaskquit
tran 5e-12 $tstop 0 $tmax
$measures
.endc
.end
