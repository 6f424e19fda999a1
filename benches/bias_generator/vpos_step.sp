* vpos_step: vpos after 10% Ibias steps toward the middle of the range, 0.1 to 0.11, 1 to 1.1 and 3 to 2.7 uA
.include conditions.spice
.include circuit.spice
iib vib ibs dc 1u pulse(1u 1.1u 200u 1u 1u 1 2)

.control
set num_threads=1
option reltol=1e-4
save v(vpos)

* STEPS
* Each transient starts from its operating point at the first current. The windows scale with 1/Ibias because
* every tail and Miller current in the loops does, except that the 3 uA step runs to 1.6 ms: at ss, 1.2 V, -40 C
* both pass devices' gates sit at their drivers' rail, and the drivers take about 500 us to come off it.
set firsts = ( 0.1u 1u 3u )
set seconds = ( 0.11u 1.1u 2.7u )
set steps = ( 1m 200u 100u )
set stops = ( 4m 800u 1.6m )
foreach n 1 2 3
  set first = $firsts[$n]
  set second = $seconds[$n]
  set step = $steps[$n]
  set stop = $stops[$n]
  alter iib dc = $first
  alter @iib[pulse] = [ $first $second $step 1u 1u 1 2 ]
  let longest = $stop / 4000
  tran $&longest $stop 0 $&longest

  * figures
  let tail = 0.9 * $stop
  meas tran before find v(vpos) at=$step
  meas tran final avg v(vpos) from=$&tail to=$stop
  meas tran highest max v(vpos) from=$step to=$stop
  meas tran lowest min v(vpos) from=$step to=$stop
  meas tran tail_high max v(vpos) from=$&tail to=$stop
  meas tran tail_low min v(vpos) from=$&tail to=$stop
  let change = final - before
  if change > 0
    let beyond = highest - final
  else
    let beyond = final - lowest
  end
  let overshoot = 0
  if beyond > 0
    let overshoot = 100 * beyond / abs(change)
  end
  let band = 0.02 * abs(change)
  let settled = 1
  if tail_high - final > band
    let settled = 0
  end
  if final - tail_low > band
    let settled = 0
  end
  let change_mv = 1e3 * change
  echo overshoot_{$n}_pct = $&overshoot
  echo change_{$n}_mv = $&change_mv
  echo settled_{$n} = $&settled
end
echo altogm bench finished
.endc
.end
