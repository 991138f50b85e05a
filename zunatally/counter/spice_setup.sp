* zuna-tally: setup time of the counter's capture cell ${cell}, corner ${corner} (${model}, ${vdd} V, ${temp} C)
* Written by zunatally/counter/spice.py from zunatally/counter/spice_setup.sp.
* Every copy is reset (R=1 at the first CK rise), then sees T rise a different time
* before the second CK rise; each Q drives fan-out ${fanout} of ${load_cell}.
.lib cornerMOSlv.lib ${model}
${includes}
.temp ${temp}
VSUP vdd 0 DC ${vdd}
VGND vss 0 DC 0
VCK ck 0 PWL(${ck_pwl})
VR r 0 PWL(${r_pwl})
${copies}
.tran ${max_step} ${tstop} 0 ${max_step}
.control
${solver_option}
run
${measures}
.endc
.end
