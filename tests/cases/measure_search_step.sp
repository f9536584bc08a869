measure_search_step: bisection for the level at which a test passes

* The test passes when v(a) = level is above 73.1 mV. From 0.2 with seven
* steps the bracket closes to 3.1 mV: the last passing trial is 75 mV.
.param level = 0.2
va a 0 {level}
rload a 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )

foreach threshold 0.0731 0.3
  let low = 0
  let high = 0.2
  let trial = 0.2
  let step = 0
  while step lt 7
    alterparam level = $&trial
    reset
    op
    let passed = v(a) gt $threshold
    set run = $curplot
    setplot const
    let passed_now = {$run}.passed
    search_step passed_now low high trial
    let step = step + 1
  end
  let found_v = 1e3
  if low lt high
    let found_v = high
  end
  if $threshold eq 0.3
    echo "found_none_v = $&found_v"
  else
    echo "found_v = $&found_v"
    echo "low_v = $&low"
  end
end
.endc
.end
