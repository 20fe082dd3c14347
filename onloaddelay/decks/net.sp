* net $net driven by $cell at $corner
$models
.temp $temp
.option $options

$netlist

$subcircuits

vsupply vpwr 0 $vdd
vinput a 0 pulse(0 $vdd 0 1p 1p 1n 2n)
$instances

.control
* pad each list with a zero, because ngspice makes a one-value list a scalar that cannot be indexed
compose slews values $slews 0
compose windows values $windows 0
let slew_count = length(slews) - 1
let fastest = $guess
let start = $start

let i = 0
while i < slew_count
  let ramp = slews[i] * $ramp_per_slew
  let window = windows[i]
  let step = fastest / $points_per_edge
  if step < $least_step
    let step = $least_step
  end

  * widen the window until every node settles, at most three times
  let tries = 0
  let settled = 0
  while settled < 1
    let tries = tries + 1
    if tries > 4
      echo unsettled $&i
      break
    end
    let middle = start + ramp + window
    let stop = middle + ramp + window
    let finish = stop + 4 * step
    alter @vinput[pulse] = [ 0 $vdd $&start $&ramp $&ramp $&window 1 ]
$alters
    tran $&step $&finish 0 $&step
$settle
    if settled < 1
      destroy tran1
      let window = window * 2
    end
  end

  if settled > 0
    setplot tran1
$measures
    echo window $&i $&middle $&stop $&tries
    setplot const
$fastest
    destroy tran1
  end
  let i = i + 1
end
echo finished
quit
.endc
.end
