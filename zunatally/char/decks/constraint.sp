* zuna-tally characteriser: setup and hold of $cell at $corner
* One instance; the clock and the data pins are PWL sources that the search
* (zunatally/char/setup_hold.py) alters before each transient.
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
Vdd0 vdd0 0 $vdd
$sources
$instance
.end
