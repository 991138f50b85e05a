* zuna-tally characteriser: clock-to-output arcs of $cell at $corner
* One instance with its own supply; the clock and the data pins are PWL
* sources altered per table point (clock slew x load) in the control loop:
* a first clock edge sets the state, then two launching edges move the output
* up and down.
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
Vdd0 vdd0 0 $vdd
Vss0 vss0 0 0
$sources
$instance
C0 q 0 1e-15
.control
set noaskquit
$points
.endc
.end
