* nldm $cell at $corner
$models
.temp $temp
.option $options

$netlist

vsupply vpwr 0 $vdd
vinput a 0 pulse(0 $vdd 0 1p 1p 1n 2n)
$side_inputs
xdut $ports $cell
cload y 0 1f

.control
compose slews values $slews
compose loads values $loads
let slew_count = length(slews)
let load_count = length(loads)
let first_row = $guess
let first_fastest = $guess
let estimate = $guess
let fastest = $guess
let start = $start

let i = 0
while i < slew_count
  let j = 0
  while j < load_count
    let slew = slews[i]
    let load = loads[j]
    let ramp = slew * $ramp_per_slew

    * scale the last transition by the load step, or take the row's first
    if j > 0
      let estimate = estimate * loads[j] / loads[j - 1]
    else
      let estimate = first_row
      let fastest = first_fastest
    end
    let step = fastest / $points_per_edge
    let window = 1.5 * ramp + $window_transitions * estimate + $window_floor

    * widen the window until both edges settle, at most three times
    let tries = 0
    let settled = 0
    while settled < 1
      let tries = tries + 1
      if tries > 4
        echo unsettled $&i $&j
        break
      end
      let middle = start + ramp + window
      let stop = middle + ramp + window
      if step < $least_step
        let step = $least_step
      end
      let finish = stop + 4 * step
      alter cload = $&load
      alter @vinput[pulse] = [ 0 $vdd $&start $&ramp $&ramp $&window 1 ]
      tran $&step $&finish 0 $&step
      meas tran first_end find v(y) at=$&middle
      meas tran second_end find v(y) at=$&stop
      setplot const
      let first_gap = abs(tran1.first_end - $first_rail)
      let second_gap = abs(tran1.second_end - $second_rail)
      if first_gap < $settle_volts
        if second_gap < $settle_volts
          let settled = 1
        end
      end
      if settled < 1
        destroy tran1
        let window = window * 2
      end
    end

    if settled > 0
      setplot tran1
      meas tran first_delay trig v(a) val=$first_input_mid rise=1 targ v(y) val=$first_output_mid $first_edge=1
      meas tran first_slew trig v(y) val=$first_from $first_edge=1 targ v(y) val=$first_to $first_edge=1
      meas tran second_delay trig v(a) val=$second_input_mid fall=1 targ v(y) val=$second_output_mid $second_edge=1
      meas tran second_slew trig v(y) val=$second_from $second_edge=1 targ v(y) val=$second_to $second_edge=1
      meas tran first_charge integ i(vsupply) from=0 to=$&middle
      meas tran second_charge integ i(vsupply) from=$&middle to=$&stop
      echo point $&i $&j $&first_delay $&first_slew $&second_delay $&second_slew $&first_charge $&second_charge $&middle $&stop $&tries
      setplot const
      let estimate = tran1.first_slew
      let fastest = tran1.second_slew
      if tran1.second_slew > estimate
        let estimate = tran1.second_slew
        let fastest = tran1.first_slew
      end
      if j = 0
        let first_row = estimate
        let first_fastest = fastest
      end
      destroy tran1
    end
    let j = j + 1
  end
  let i = i + 1
end
echo finished
quit
.endc
.end
