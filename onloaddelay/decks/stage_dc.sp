* stage dc $cell $stage at $corner
$models
.temp $temp
.option $options

vsupply vpwr 0 $vdd
vinput in 0 0
voutput out 0 0
$devices

.control
option gmin=1e-15
dc voutput $low $high $step vinput $low $high $step

* print one row of the output sweep for each input voltage
let current = i(voutput)
let input = v(in)
let output = v(out)
let count = $count
let row = output[0,count - 1]
echo axis $&row
let k = 0
while k < count
  let low = k * count
  let high = low + count - 1
  let row = current[low,high]
  let level = input[low]
  echo current $&k $&level $&row
  let k = k + 1
end
echo finished
quit
.endc
.end
