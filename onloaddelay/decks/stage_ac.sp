* stage ac $cell $stage at $corner
$models
.temp $temp
.option $options

vsupply vpwr 0 $vdd
vinput in 0 dc 0 ac 0
voutput out 0 dc 0 ac 0
$devices

.control
option gmin=1e-15
compose volts values $volts
let count = length(volts)

let i = 0
while i < count
  let level_in = volts[i]
  alter vinput dc = $&level_in
  let j = 0
  while j < count
    let level_out = volts[j]
    alter voutput dc = $&level_out

    * drive the input, then the output, and take the currents into the stage
    alter vinput ac = 1
    alter voutput ac = 0
    ac lin 1 $frequency $frequency
    let in_in = imag(-vinput#branch) / $omega
    let out_in = imag(-voutput#branch) / $omega
    alter vinput ac = 0
    alter voutput ac = 1
    ac lin 1 $frequency $frequency
    let in_out = imag(-vinput#branch) / $omega
    let out_out = imag(-voutput#branch) / $omega
    echo capacitance $&i $&j $&ac1.in_in $&ac1.out_in $&in_out $&out_out
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
echo finished
quit
.endc
.end
