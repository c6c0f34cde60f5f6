* Dip and settling of the output after each code step, and the rise of the bias node. Needs
* step_signal (the output current) and step_bias (the bias node) in the tran plot, and
* step_times (the time of each step, at least two, since ngspice cannot index a vector of one).
* The dip is the drop below the lower of the settled outputs either side of the step, as a share
* of it. The settling time runs to the last point outside 1% of the settled output after the step.
let step_count = length(step_times)
if step_count < 2
  echo Error: the code-step measure needs at least two steps
end
let step_dips = vector(step_count)
let step_settles = vector(step_count)
let step_rises = vector(step_count)
let run_end = time[length(time) - 1]
let step = 0
while step < step_count
  let start = step_times[step]
  if start - 4e-6 < time[0] or start + 14e-6 > run_end
    echo Error: code step at $&start s lies too near the ends of the run to be judged
  end

  * settled output either side
  let before_window = (time ge start - 4e-6) and (time le start - 1e-6)
  let after_window = (time ge start + 10e-6) and (time le start + 14e-6)
  let before_level = mean(step_signal*before_window)/mean(before_window)
  let after_level = mean(step_signal*after_window)/mean(after_window)
  let lower_level = min(before_level, after_level)
  if lower_level < 1e-9
    echo Error: no output around the code step at $&start s
  end

  * dip and settling
  let step_window = (time ge start) and (time le start + 10e-6)
  let lowest = vecmin(step_signal*step_window + (1 - step_window)*after_level)
  let step_dips[step] = (lower_level - lowest)/lower_level
  let outside = abs(step_signal - after_level) gt 0.01*after_level
  let last_outside = vecmax(outside*step_window*time)
  let step_settles[step] = max(last_outside - start, 0)
  let bias_before = mean(step_bias*before_window)/mean(before_window)
  let step_rises[step] = vecmax(step_bias*step_window + (1 - step_window)*bias_before) - bias_before
  let step = step + 1
end
let code_step_dip_pct = 100*vecmax(step_dips)
let code_step_settle_us = 1e6*vecmax(step_settles)
let code_step_bias_mv = 1e3*vecmax(step_rises)
