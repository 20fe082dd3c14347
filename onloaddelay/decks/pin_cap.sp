* pin capacitance $cell at $corner
$models
.temp $temp
.option $options

$netlist

vsupply vpwr 0 $vdd
vinput a 0 pulse(0 $vdd $start $ramp $ramp $window 1)
$side_inputs
xdut $ports $cell
cload y 0 $load

.control
tran $step $stop 0 $step
meas tran first_end find v(y) at=$middle
meas tran second_end find v(y) at=$stop
meas tran rise_charge integ i(vinput) from=0 to=$middle
meas tran fall_charge integ i(vinput) from=$middle to=$stop
echo capacitance $&rise_charge $&fall_charge $&first_end $&second_end

* Load the output with the receiver load from the magnitudes of the two charges, so that a charge
* of the wrong sign is reported by the parser and does not end the run.
setplot const
let receiver_load = $load_factor * (abs(tran1.rise_charge) + abs(tran1.fall_charge)) / (2 * $vdd)
echo receiver_load $&receiver_load
destroy tran1
alter cload = $&receiver_load

* pad the list with a zero, because ngspice makes a one-value list a scalar that cannot be indexed
compose slews values $slews 0
let slew_count = length(slews) - 1
let level_count = $level_count
let start = $start
let window = $receiver_window

let i = 0
while i < slew_count
  let ramp = slews[i] * $ramp_per_slew
  let step = ramp / $points_per_edge
  if step < $least_step
    let step = $least_step
  end
  let middle = start + ramp + window
  let stop = middle + ramp + window
  let rise_mid = start + $rise_threshold * ramp
  let fall_mid = middle + (1 - $fall_threshold) * ramp
  let finish = stop + 4 * step
  alter @vinput[pulse] = [ 0 $vdd $&start $&ramp $&ramp $&window 1 ]
  tran $&step $&finish 0 $&step

  * split each edge at the threshold
  meas tran rise_end find v(y) at=$&middle
  meas tran fall_end find v(y) at=$&stop
  meas tran rise_first integ i(vinput) from=$&start to=$&rise_mid
  meas tran rise_second integ i(vinput) from=$&rise_mid to=$&middle
  meas tran fall_first integ i(vinput) from=$&middle to=$&fall_mid
  meas tran fall_second integ i(vinput) from=$&fall_mid to=$&stop
  echo receiver $&i $&rise_first $&rise_second $&fall_first $&fall_second $&rise_end $&fall_end

  * record the charge at each level
  let rise_record = vector(level_count + 1) * 0
  let fall_record = vector(level_count + 1) * 0
  let k = 1
  while k <= level_count
    let rise_at = start + ramp * k / level_count
    let fall_at = middle + ramp * k / level_count
    meas tran rise_level integ i(vinput) from=$&start to=$&rise_at
    meas tran fall_level integ i(vinput) from=$&middle to=$&fall_at
    let rise_record[k] = rise_level
    let fall_record[level_count - k] = fall_level
    let k = k + 1
  end
  echo record_rise $&i $&rise_record
  echo record_fall $&i $&fall_record

  setplot const
  destroy tran1
  let i = i + 1
end
echo finished
quit
.endc
.end
