* thevenin sources of $driver into net $net at $corner

$netlist

$instances

.control
let start = $start
let window = $window
let step = $step

* rerun with a doubled window or a finer step until both are good
let tries = 0
let done = 0
while done < 1
  let tries = tries + 1
  if tries > $most_runs
    echo unsettled
    break
  end
  let stop = start + window
  let finish = stop + 4 * step
  tran $&step $&finish 0 $&step
$settle
  if settled < 1
    destroy tran1
    let window = window * 2
  else
    setplot tran1
$measures
    setplot const
$fastest
    let done = 1

    * refine the step where the pin moved faster than the step was taken for
    if step > $least_step
      if step > fastest / $least_points
        let step = fastest / $points_per_edge
        if step < $least_step
          let step = $least_step
        end
        let done = 0
      end
    end
    if done < 1
      destroy tran1
    end
  end
end

if done > 0
  setplot tran1
$echoes
  echo window $&stop $&step $&tries
end
echo finished
quit
.endc
.end
