bootstrapped switch terminal voltages over a full-scale transient

vdd vdd 0 {vdd}
vss vss 0 0

.param fin = '31 / 64 * 5e6'
vsig sig 0 sin(0.8 0.4 {fin} 0 0 0)
rsource sig vin 50
vphi phisrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 99.5n 200n)
rphi phisrc phi 50
xdut vin vout phi vdd vss th_bootsw
xcs vout vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

* the 2 kohm path pulls the bottom plate to vcmi in hold the way S3 does
vcmi vcmi 0 0.8
rhold vout vcmi 2k

.tran 0.01n 3u 0 0.02n

.control
set num_threads=1
save vin vout phi vdd xdut.bottom xdut.clamp xdut.gate xdut.n_reset xdut.pgate xdut.phib xdut.phid xdut.reset xdut.top
run

let vss_node = 0 * time
let bottom = v(xdut.bottom)
let clamp = v(xdut.clamp)
let gate = v(xdut.gate)
let n_reset = v(xdut.n_reset)
let pgate = v(xdut.pgate)
let phib = v(xdut.phib)
let phid = v(xdut.phid)
let reset = v(xdut.reset)
let top = v(xdut.top)

* drain, gate and source of every device
let d_mswitch = v(vin)
let g_mswitch = gate
let s_mswitch = v(vout)
let d_mcharge = top
let g_mcharge = gate
let s_mcharge = v(vdd)
let d_mpass = gate
let g_mpass = pgate
let s_mpass = top
let d_mlift = v(vin)
let g_mlift = gate
let s_mlift = bottom
let d_mreset = bottom
let g_mreset = reset
let s_mreset = vss_node
let d_mpgate_up = pgate
let g_mpgate_up = v(phi)
let s_mpgate_up = v(vdd)
let d_mpgate_start = pgate
let g_mpgate_start = v(phi)
let s_mpgate_start = bottom
let d_mpgate_hold = pgate
let g_mpgate_hold = gate
let s_mpgate_hold = bottom
let d_mclamp = gate
let g_mclamp = v(vdd)
let s_mclamp = clamp
let d_moff = clamp
let g_moff = phib
let s_moff = vss_node
let d_mpinv = phib
let g_mpinv = v(phi)
let s_mpinv = v(vdd)
let d_mninv = phib
let g_mninv = v(phi)
let s_mninv = vss_node
let d_mpdelay = phid
let g_mpdelay = phib
let s_mpdelay = v(vdd)
let d_mndelay = phid
let g_mndelay = phib
let s_mndelay = vss_node
let d_mpreset_a = reset
let g_mpreset_a = phid
let s_mpreset_a = v(vdd)
let d_mpreset_b = reset
let g_mpreset_b = v(phi)
let s_mpreset_b = v(vdd)
let d_mnreset_a = reset
let g_mnreset_a = phid
let s_mnreset_a = n_reset
let d_mnreset_b = n_reset
let g_mnreset_b = v(phi)
let s_mnreset_b = vss_node

let worst = 0
foreach name mswitch mcharge mpass mlift mreset mpgate_up mpgate_start mpgate_hold mclamp moff mpinv mninv mpdelay mndelay mpreset_a mpreset_b mnreset_a mnreset_b
  let vgs = vecmax(abs(g_$name - s_$name))
  let vgd = vecmax(abs(g_$name - d_$name))
  let vds = vecmax(abs(d_$name - s_$name))
  echo "$name vgs $&vgs vgd $&vgd vds $&vds"
  if vgs > worst
    let worst = vgs
  end
  if vgd > worst
    let worst = vgd
  end
  if vds > worst
    let worst = vds
  end
end
echo "max_device_v = $&worst"
.endc
.end
