* zuna-tally: ${design} at transistor level, corner ${corner} (${model}, ${vdd} V, ${temp} C)
* Written by zunatally/counter/spice.py from zunatally/counter/spice_tran.sp.
* Cells: ${pex} netlists, connected by port name. ${cycles} cycles of ${period} s.
.lib cornerMOSlv.lib ${model}
${includes}
.temp ${temp}
VSUP vdd 0 DC ${vdd}
VGND vss 0 DC 0
${sources}
${instances}
${loads}
.tran ${max_step} ${tstop} 0 ${max_step}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
${solver_option}
run
wrdata ${wave} ${vectors}
.endc
.end
