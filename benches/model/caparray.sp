model parameters: th_caparray capacitances at x with side n at mid code
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}

* x driven in ac and every plate held, so each source current is one capacitance
vxp x_p 0 dc 0.55 ac 1
vxn x_n 0 dc 0.55 ac 1
vbpp bp_p 0 dc 0.8
vbpn bp_n 0 dc 0.8
vfp f_p 0 dc 0.8
vfn f_n 0 dc 0.8

* mid code
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimb4 trimb4 0 0
vtrimb3 trimb3 0 {vdd}
vtrimb2 trimb2 0 {vdd}
vtrimb1 trimb1 0 {vdd}
vtrimb0 trimb0 0 {vdd}

xdut bp_p x_p f_p bp_n x_n f_n trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd 0 th_caparray

.control
set num_threads=1
set numdgt=15
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c_total_p = -imag(vxp#branch)/omega
let c_bp_p = imag(vbpp#branch)/omega
let c_f_p = imag(vfp#branch)/omega
let c_total_n = -imag(vxn#branch)/omega
let c_bp_n = imag(vbpn#branch)/omega
let c_f_n = imag(vfn#branch)/omega
print c_total_p c_bp_p c_f_p c_total_n c_bp_n c_f_n
.endc

* MIM values as the models evaluate them at this corner
.include "@PROBES@"
.end
