* thevenin source of $arc at $corner into a capacitor

vsource source 0 pulse($initial $final 0 1p 1p 1n 2n)
rdrive source out 1k
cload out 0 1f

.control
* pad each list with a zero, because ngspice makes a one-value list a scalar that cannot be indexed
compose resistances values $resistances 0
compose capacitances values $capacitances 0
compose ramps values $ramps 0
let count = length(resistances) - 1
let start = $start

let i = 0
while i < count
  let resistance = resistances[i]
  let capacitance = capacitances[i]
  let tau = resistance * capacitance
  let ramp = ramps[i]

  * resolve the shorter of the ramp and Rd C
  let step = tau / $points_per_edge
  if ramp < tau
    let step = ramp / $points_per_edge
  end

  * A TR of zero is run as a ramp of Rd C / 1000, because ngspice replaces a zero rise time with the
  * print step. The output then lags the ideal step by about Rd C / 2000, far inside the bound. The
  * step is taken from Rd C alone, because the ramp moves the output by only 0.05% of the swing.
  if ramp < tau / $shortest_ramp
    let ramp = tau / $shortest_ramp
    let step = tau / $points_per_edge
  end

  * run the point until the output has settled
  let stop = start + ramp + $settle_time_constants * tau
  alter rdrive = $&resistance
  alter cload = $&capacitance
  alter @vsource[pulse] = [ $initial $final $&start $&ramp $&ramp 1 2 ]
  tran $&step $&stop 0 $&step

  * measure from the start of the ramp
  meas tran arrival trig at=$&start targ v(out) val=$middle_volts $edge=1
  meas tran transition trig v(out) val=$from_volts $edge=1 targ v(out) val=$to_volts $edge=1
  echo point $&i $&arrival $&transition
  setplot const
  destroy tran1
  let i = i + 1
end
echo finished
quit
.endc
.end
