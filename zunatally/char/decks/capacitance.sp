* zuna-tally characteriser: input pin capacitance of $cell at $corner
* One instance per input pin; the pin is driven from the stimulus through a
* 0 V source whose charge over an edge, divided by VDD, is the capacitance.
* The other inputs hold the output sensitive (Miller charge included), the
* output carries the load.
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
Vhi hi 0 $vdd
Vdd vdd 0 $vdd
Vstim stim 0 PWL($pwl)
$instances
.control
set noaskquit
tran $tstep $tstop
$measures
.endc
.end
