* models: the model set-up of a corner, which the project's own studies take from signoff's deck

* cc_mirror fed by bench currents, so that the run loads the kit's model lines and a cell
Vdd vdd 0 {vdd}
Iref vdd vb1 {dac_reference_current_ua*1e-6}
Ibranch vdd vb2 {bench_cascode_branch_ua*1e-6}
Xbias vb1 vb2 0 cc_mirror

.control
set num_threads=1
op
let vb1_mv = 1000 * v(vb1)
print vb1_mv
.endc
.end
