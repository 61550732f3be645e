mudth trim with side p's Cs 1.2 % large, so the code must move far from mid code
.include benches/trim_circuit.inc
.control
* the code alone is judged, so the run stops once it is written
set trim_code_only
let cs_p_scale = 1.012
.endc
.include build/caparray_scale_cs_p.inc
.include benches/trim_control.inc
.end
