mudth model agreement: the trim bench with side p's Cs 0.28 % large, about three trim steps
* The bench's command adds the other two imbalances to its copy of the cells: a MIM from x_p to
* vss in th_caparray and a wider input device on x_p in th_ota.
.include benches/trim_circuit.inc
.control
let cs_p_scale = 1.0028
.endc
.include build/caparray_scale_cs_p.inc
.include benches/trim_control.inc
.end
