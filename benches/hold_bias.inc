* operating point of one held state, tied to a transient's levels
* The deck runs the transient and names its plot (bias_tran), the state (bias_state), the time
* at which the state is read (bias_read) and the floating summing nodes (bias_tied), and sets the
* dc levels of its clock and test pins to those of the state.
.control

* levels of the transient, interpolated on vectors because meas keeps seven digits
setplot $bias_tran
let count = length(time)
let after = time ge $bias_read
let k = count - vecmax(after*(count - vector(count)))
if k < 1 or k > count - 1
  echo "error: the transient does not reach the $bias_state state at $bias_read"
  quit 1
end
let weight = ($bias_read - time[k-1])/(time[k] - time[k-1])
foreach node x_p x_n vctrl voutp voutn
  let {$bias_state}_$node = v($node)[k-1] + weight*(v($node)[k] - v($node)[k-1])
end

* ties
* The levels go to the ties as vectors. Printed levels keep six digits, and the open-loop gain
* of the held amplifier turns the lost microvolts at x into millivolts at the outputs.
let tie_vctrl = {$bias_state}_vctrl - ({$bias_state}_voutp + {$bias_state}_voutn)/2
alter vfix_vctrl dc = tie_vctrl
alter rfix_vctrl = 1m
alter lfix_vctrl = 1e9
let tied_voutp = 0
let tied_voutn = 0
foreach node x_p x_n
  let tied_$node = 0
  alter rfix_$node = 1e15
  alter lfix_$node = 1n
end
foreach node $bias_tied
  let tied_$node = 1
  alter vfix_$node dc = {$bias_state}_$node
  alter rfix_$node = 1m
  alter lfix_$node = 1e9
end
op

* outputs and untied summing nodes against the transient
* A tied node equals its level by construction, so only the others can show a wrong operating point.
foreach node x_p x_n vctrl voutp voutn
  let level = {$bias_tran}.{$bias_state}_$node
  let found = v($node)
  echo "$bias_state $node: transient $&level V, operating point $&found V"
end
let op_error = 0
set op_worst = voutp
foreach node voutp voutn x_p x_n
  let offset = abs(v($node) - {$bias_tran}.{$bias_state}_$node)
  let tied = {$bias_tran}.tied_$node
  if tied eq 0 and offset > op_error
    let op_error = offset
    set op_worst = $node
  end
end
let op_error_mv = op_error*1e3
let op_error_{$bias_state}_mv = op_error_mv
print op_error_{$bias_state}_mv
if op_error > 5m
  echo "error: the $bias_state operating point is $&op_error_mv mV from the transient at $op_worst, over the 5 mV limit"
  quit 1
end
.endc
