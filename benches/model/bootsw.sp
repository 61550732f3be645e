model parameters: th_bootsw on-resistance at 0.4, 0.8 and 1.2 V
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}
vss vss 0 0

* tracks for 100 ns of every 200 ns and the level steps while the switch is off; the first
* period at 0.8 V charges the bootstrap capacitor and is not read
vphi phi_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 99.5n 200n)
rphi phi_src phi 50
vin vin 0 pwl(0 0.8 170n 0.8 171n 0.4 370n 0.4 371n 0.8 570n 0.8 571n 1.2)
vout vout 0 pwl(0 0.795 170n 0.795 171n 0.395 370n 0.395 371n 0.795 570n 0.795 571n 1.195)
xdut vin vout phi vdd vss th_bootsw

.control
set num_threads=1
set numdgt=15
tran 0.2n 760n
meas tran i_low find i(vout) at=345n
meas tran i_mid find i(vout) at=545n
meas tran i_high find i(vout) at=745n
let s1_ron_low = 5m/abs(i_low)
let s1_ron = 5m/abs(i_mid)
let s1_ron_high = 5m/abs(i_high)
print s1_ron_low s1_ron s1_ron_high
.endc
.end
