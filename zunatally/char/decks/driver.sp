* zuna-tally characteriser: driver waveform, $driver at $corner
* A linear ramp drives the driver cell; its output edges, normalised, are the
* shape of every characterisation input.
.lib cornerMOSlv.lib $model
.temp $temp
.option $options
$netlist
Vdd vdd 0 $vdd
Vin in 0 PWL(0 0 0.1n 0 $t_up $vdd $t_hold $vdd $t_down 0)
$instance
Cl out 0 $load
.control
set noaskquit
set wr_singlescale
tran $tstep $tstop
wrdata driver.txt v(in) v(out)
.endc
.end
