* zuna-tally: re-simulation of one arc of $cell at $corner, independent of the
* characterisation decks: one instance, one transient, input rise then fall.
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
Vdd vdd 0 $vdd
Vhi hi 0 $vdd
Vin in 0 PWL($pwl)
$instance
Cload out 0 $load
.control
set noaskquit
tran $tstep $tstop 0 $tmax
meas tran tin1 WHEN v(in)=$vin_r RISE=1
meas tran tout1 WHEN v(out)=$vout1 $edge1=1 TD=$td1
meas tran tin2 WHEN v(in)=$vin_f FALL=1
meas tran tout2 WHEN v(out)=$vout2 $edge2=1 TD=$td2
let d1 = tout1 - tin1
let d2 = tout2 - tin2
echo "RES R d1=$$&d1 d2=$$&d2"
.endc
.end
