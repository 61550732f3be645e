* start-up time from held samples
* The deck runs the transient with v(voutp), v(voutn), v(vinp_s) and v(vinn_s) saved. Hold edge k
* starts at 95 ns + k*200 ns, and its sample is read 90 ns after the edge's midpoint.
.control
let vd_out = v(voutp) - v(voutn)
let vd_in = v(vinp_s) - v(vinn_s)

* the last sample that misses the function limit sets the start-up time
* Samples 25 to 29 follow the 5 us limit, so a start-up just over the limit still reads as a figure.
let limit = 8m
let samples = 30
let last_miss = -1
let k = 0
while k < samples
  let edge = 95n + k*200n + 0.25n
  let read = edge + 90n
  let vin_k = 1e9
  let vout_k = 1e9
  meas tran vin_k find vd_in at=$&edge
  meas tran vout_k find vd_out at=$&read
  if vin_k > 1e8 or vout_k > 1e8
    echo "error: no held sample at $&edge"
    quit 1
  end
  if abs(vout_k - vin_k) > limit
    let last_miss = k
  end
  let k = k + 1
end
if last_miss > samples - 6
  echo "error: the last five samples do not all hold within the function limit"
  quit 1
end

let settled_at = 0
if last_miss >= 0
  let settled_at = 95n + (last_miss + 1)*200n + 0.25n
end
let time_us = settled_at*1e6
echo "time_us = $&time_us"
.endc
