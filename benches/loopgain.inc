* loop gain by double injection (Middlebrook) at the break between the ota outputs and
* the output nodes: vz_p/vz_n in series from ota_out (y) to vout (x), iz_p/iz_n into x,
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(y)/v(x), Ti = -i(vz)/(iz + i(vz))
* A differential injection leaves the common-mode loop closed and the reverse, so each figure is
* the return ratio of one loop with the other in place, also where the two sides differ.
* With loop_state set, figures carry the state's name (dm_pm_hold_deg), and loop_worst_dm and
* loop_worst_cm name the plot and state of the lowest margin so far.
.control
save v(ota_outp) v(ota_outn) v(voutp) v(voutn) i(vz_p) i(vz_n)
if $?loop_state
  set loop_tag = _$loop_state
else
  set loop_tag = ""
end

* differential loop
alter vz_p acmag = 1
alter vz_n acmag = 1
alter @vz_n[acphase] = 180
ac dec 40 1k 10g
set voltage_plot = $curplot
let tv_dm = -(v(ota_outp)-v(ota_outn))/(v(voutp)-v(voutn))
alter vz_p acmag = 0
alter vz_n acmag = 0
alter iz_p acmag = 1
alter iz_n acmag = 1
alter @iz_n[acphase] = 180
ac dec 40 1k 10g
let ti_dm = -(i(vz_p)-i(vz_n))/(2 + i(vz_p)-i(vz_n))
let tvd = {$voltage_plot}.tv_dm
let loop_dm = (tvd*ti_dm - 1)/(tvd + ti_dm + 2)
let loop_dm_mag = mag(loop_dm)
let loop_dm_ph = 180/pi*cph(loop_dm)

* first fall through unity, interpolated on vectors because meas keeps seven digits
let count = length(loop_dm_mag)
let above = loop_dm_mag ge 1
let falls = above[0,count-2]*(1 - above[1,count-1])
let found = vecmax(falls)
if found < 1
  echo "error: the differential loop gain never falls through unity"
  quit 1
end
let k = (count - 1) - vecmax(falls*((count - 1) - vector(count - 1)))
let step = (loop_dm_mag[k] - 1)/(loop_dm_mag[k] - loop_dm_mag[k+1])
let sweep = real(frequency)
let dm_ugf = sweep[k] + step*(sweep[k+1] - sweep[k])
let dm_ph_ugf = loop_dm_ph[k] + step*(loop_dm_ph[k+1] - loop_dm_ph[k])
let dm_pm{$loop_tag}_deg = 180 + dm_ph_ugf
let dm_ugf{$loop_tag}_mhz = dm_ugf/1e6
let dm_gain{$loop_tag}_db = db(loop_dm_mag[0])
print dm_pm{$loop_tag}_deg dm_ugf{$loop_tag}_mhz dm_gain{$loop_tag}_db
let dm_pm_deg = 180 + dm_ph_ugf
if $?loop_state
  if $?loop_worst_dm = 0
    set loop_worst_dm = $curplot
    set loop_worst_dm_state = $loop_state
  end
  let worst = {$loop_worst_dm}.dm_pm_deg
  if dm_pm_deg < worst
    set loop_worst_dm = $curplot
    set loop_worst_dm_state = $loop_state
  end
end

* common-mode loop
alter iz_p acmag = 0
alter iz_n acmag = 0
alter @iz_n[acphase] = 0
alter @vz_n[acphase] = 0
alter vz_p acmag = 1
alter vz_n acmag = 1
ac dec 40 1k 10g
set voltage_plot = $curplot
let tv_cm = -(v(ota_outp)+v(ota_outn))/(v(voutp)+v(voutn))
alter vz_p acmag = 0
alter vz_n acmag = 0
alter iz_p acmag = 1
alter iz_n acmag = 1
ac dec 40 1k 10g
let ti_cm = -(i(vz_p)+i(vz_n))/(2 + i(vz_p)+i(vz_n))
let tvc = {$voltage_plot}.tv_cm
let loop_cm = (tvc*ti_cm - 1)/(tvc + ti_cm + 2)
let loop_cm_mag = mag(loop_cm)
let loop_cm_ph = 180/pi*cph(loop_cm)

* first fall through unity
let count = length(loop_cm_mag)
let above = loop_cm_mag ge 1
let falls = above[0,count-2]*(1 - above[1,count-1])
let found = vecmax(falls)
if found < 1
  echo "error: the common-mode loop gain never falls through unity"
  quit 1
end
let k = (count - 1) - vecmax(falls*((count - 1) - vector(count - 1)))
let step = (loop_cm_mag[k] - 1)/(loop_cm_mag[k] - loop_cm_mag[k+1])
let sweep = real(frequency)
let cm_ugf = sweep[k] + step*(sweep[k+1] - sweep[k])
let cm_ph_ugf = loop_cm_ph[k] + step*(loop_cm_ph[k+1] - loop_cm_ph[k])
let cm_pm{$loop_tag}_deg = 180 + cm_ph_ugf
let cm_ugf{$loop_tag}_mhz = cm_ugf/1e6
let cm_gain{$loop_tag}_db = db(loop_cm_mag[0])
print cm_pm{$loop_tag}_deg cm_ugf{$loop_tag}_mhz cm_gain{$loop_tag}_db
let cm_pm_deg = 180 + cm_ph_ugf
if $?loop_state
  if $?loop_worst_cm = 0
    set loop_worst_cm = $curplot
    set loop_worst_cm_state = $loop_state
  end
  let worst = {$loop_worst_cm}.cm_pm_deg
  if cm_pm_deg < worst
    set loop_worst_cm = $curplot
    set loop_worst_cm_state = $loop_state
  end
end

* sources quiet for the next state
alter iz_p acmag = 0
alter iz_n acmag = 0
.endc
