* trim bench measurements: the code, held samples for the ripple dft, the common-mode
* step, and every mim value of th_caparray for the ratio figures
* A deck that sets trim_code_only stops when the tester has written its code.
.control
set num_threads=1
save v(voutp) v(voutn) v(tester_done) v(tester_fault) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.x_p) v(xdut.x_n)
if $?trim_code_only
  tran 0.5n 21.4u 0 5n
else
  tran 0.5n 29.4u 0 5n
end
let vd_out = v(voutp) - v(voutn)

meas tran done find v(tester_done) at=21.3u
meas tran fault find v(tester_fault) at=21.3u
if done < 0.5
  echo "error: the tester sequence did not finish"
  quit 1
end
if fault > 0.5
  echo "error: the tester refused to write a code"
  quit 1
end

* summing node of the side under test where each measurement starts, 415 ns after entry
meas tran fgmt_x_p_start find v(xdut.x_p) at=1815n
meas tran fgmt_x_n_mid_start find v(xdut.x_n) at=8415n
meas tran fgmt_x_n_code_start find v(xdut.x_n) at=15015n

* code from the trim pins
meas tran bit4 find v(trim4) at=21.3u
meas tran bit3 find v(trim3) at=21.3u
meas tran bit2 find v(trim2) at=21.3u
meas tran bit1 find v(trim1) at=21.3u
meas tran bit0 find v(trim0) at=21.3u
let half = 0.8
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
echo "code = $&code"
echo "$&code" > trim_code.txt

if $?trim_code_only
  echo "no ripple windows"
else
* Held samples 90 ns after hold edges: the floor after the common-mode step, then the common-mode
* ripple, both ripples and the supply ripple alone, five samples (one ripple period) each. echo keeps
* six digits, so each sample is written less the first floor sample, which resolves a nanovolt.
  shell rm -f ripple_samples.txt
  let reference_read = 95.25n + 112*200n + 90n
  meas tran reference find vd_out at=$&reference_read
  let window = 0
  while window < 4
    let first = 112 + 10*window
    let k = first
    while k < first + 5
      let read = 95.25n + k*200n + 90n
      meas tran held find vd_out at=$&read
      let relative = held - reference
      if window = 0
        echo "floor $&read $&relative" >> ripple_samples.txt
      end
      if window = 1
        echo "cm $&read $&relative" >> ripple_samples.txt
      end
      if window = 2
        echo "both $&read $&relative" >> ripple_samples.txt
      end
      if window = 3
        echo "supply $&read $&relative" >> ripple_samples.txt
      end
      let k = k + 1
    end
    let window = window + 1
  end

* common-mode step: samples 104 to 106 before it, 109 to 111 after it
  let before = 0
  let after = 0
  let k = 0
  while k < 3
    let read_before = 95.25n + (104 + k)*200n + 90n
    let read_after = 95.25n + (109 + k)*200n + 90n
    meas tran held_before find vd_out at=$&read_before
    meas tran held_after find vd_out at=$&read_after
    let before = before + held_before/3
    let after = after + held_after/3
    let k = k + 1
  end
  let cm_gain_pct = 100*(after - before)/50m
  echo "cm_gain_pct = $&cm_gain_pct"
end
.endc
.include build/caparray_probe.inc
